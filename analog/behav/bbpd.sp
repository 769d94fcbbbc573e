* Bang-bang phase detector, behavioural

* Sampling delays and input load
.param bbpd_tclk = 40p
.param bbpd_tedge = 30p
.param bbpd_cin = 2f
.param bbpd_tref = 50p  $ the multiplexer's reference NAND delay, inj_mux_tnand

.subckt bbpd clk d early vdd vss

* Input loads
cclk clk vss {bbpd_cin}
cd d vss {bbpd_cin}

* Digital models, with one input threshold so that a tap edge at the clock
* edge samples 0 or 1 and never an unknown that the logic would take in
.model bbpd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model bbpd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise={bbpd_tedge} t_fall={bbpd_tedge})
.model bbpd_copy d_buffer(rise_delay={bbpd_tref} fall_delay={bbpd_tref} input_load=1e-15)
.model bbpd_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)
.model bbpd_dff d_dff(clk_delay={bbpd_tclk} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15 ic=0)

* Sample the inverted tap on the clock delayed as the reference NAND3 delays ref_b,
* so early is high when the tap fell before the injected edge
aadc [clk d] [dclk dd] bbpd_adc
acopy dclk dcopy bbpd_copy
ainv dd ndd bbpd_inv
aff ndd dcopy NULL NULL dearly NULL bbpd_dff
adac [dearly] [learly] bbpd_dac

* Scale to the supply
bout early vss v = v(vdd,vss)*v(learly)

.ends bbpd

* Divide-by-8, behavioural

* Flop and gate delays
.param div8_tclk = 30p
.param div8_tgate = 10p
.param div8_tedge = 30p
.param div8_cin = 2f

.subckt div8 clk rst_n inj_en run_req sel run ld div_clk q0 q1 q2 q3 vdd vss

* Input load
cclk clk vss {div8_cin}

* Digital models
.model div8_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model div8_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise={div8_tedge} t_fall={div8_tedge})
.model div8_inv d_inverter(rise_delay={div8_tgate} fall_delay={div8_tgate} input_load=1e-15)
.model div8_and d_and(rise_delay={div8_tgate} fall_delay={div8_tgate} input_load=1e-15)
.model div8_dff d_dff(clk_delay={div8_tclk} set_delay={div8_tclk} reset_delay={div8_tclk} rise_delay=1p fall_delay=1p
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15 ic=0)

aadc [clk rst_n inj_en run_req] [dclk drst dinj dreq] div8_adc
anclk dclk nclk div8_inv
anrst drst nrst div8_inv

* Start the ring at once on run_req, and stop it only on a falling clock, after a whole pulse
aset [dreq drst] setrun div8_and
arun dreq nclk setrun nrst drun ndrun div8_dff

* Johnson counter, held at count 7 while stopped so that the first edge is count 0
aq0 nq3 dclk NULL ndrun dq0 nq0 div8_dff
aq1 dq0 dclk NULL ndrun dq1 nq1 div8_dff
aq2 dq1 dclk NULL ndrun dq2 nq2 div8_dff
aq3 dq2 dclk ndrun NULL dq3 nq3 div8_dff

* Window request in the low phase of count 7
asel [dinj nq2 dq3 nclk] dsel div8_and

* Load strobe at count 4
ald [dq0 dq3] dld div8_and

adac [dsel drun dld dq0 dq0 dq1 dq2 dq3] [lsel lrun lld ldiv lq0 lq1 lq2 lq3] div8_dac

* Scale to the supply
bsel sel vss v = v(vdd,vss)*v(lsel)
brun run vss v = v(vdd,vss)*v(lrun)
bld ld vss v = v(vdd,vss)*v(lld)
bdiv div_clk vss v = v(vdd,vss)*v(ldiv)
bq0 q0 vss v = v(vdd,vss)*v(lq0)
bq1 q1 vss v = v(vdd,vss)*v(lq1)
bq2 q2 vss v = v(vdd,vss)*v(lq2)
bq3 q3 vss v = v(vdd,vss)*v(lq3)

.ends div8

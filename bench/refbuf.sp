* Reference buffer delay, edges and duty
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/refbuf.sp
.include ../analog/bbpd.sp
.option method=trap

* Power the buffer on its own source
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vss vss 0 0

* Drive a 100 MHz reference, 50% duty, 300 ps edges through 100 ohm
vref ref_source 0 pulse(0 {vdd} 0.5n 300p 300p 4.7n 10n)
rref ref_source ref_in 100
ccw_ref_in ref_in vss {50*0.2f*sw_fox_cap}  $ 50 um from the pad

xdut ref_in clk vdd_dut vss refbuf

* Load the clock net
xmux_ref0 clk vdd vdd vss vss vdd vdd mux_y0 sky130_fd_sc_hd__nand3_1
xmux_ref1 clk vdd vdd vss vss vdd vdd mux_y1 sky130_fd_sc_hd__nand3_1
xbbpd clk tap early vdd vss bbpd
xlogic_clk clk vss vss vdd vdd logic_clk sky130_fd_sc_hd__buf_2
ccw_clk clk vss {80*0.2f*sw_fox_cap}  $ 50 um to the logic and 30 um to the multiplexer and detector

* Hold the detector tap high
xtap vss vss vss vdd vdd tap sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 2p 32n 0 5p
let vsup = v(vdd)[0]
let half = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup
echo "progress: transient done, measuring the third cycle"
meas tran in_rise when v(ref_in)=half rise=3
meas tran in_fall when v(ref_in)=half fall=3
meas tran in_next when v(ref_in)=half rise=4
meas tran out_rise when v(clk)=half rise=3
meas tran out_fall when v(clk)=half fall=3
meas tran out_next when v(clk)=half rise=4
meas tran r20 when v(clk)=lo rise=3
meas tran r80 when v(clk)=hi rise=3
meas tran f80 when v(clk)=hi fall=3
meas tran f20 when v(clk)=lo fall=3
meas tran supply_charge integ i(vdd_dut) from=10n to=30n
let delay_ps = 1e12*(out_rise - in_rise)
let delay_fall_ps = 1e12*(out_fall - in_fall)
let duty_in_pct = 100*(in_fall - in_rise)/(in_next - in_rise)
let duty_out_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
let rise_ps = 1e12*(r80 - r20)
let fall_ps = 1e12*(f20 - f80)
let power_mw = -1e3*vsup*supply_charge/20e-9
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_out_pct = $&duty_out_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
.endc
.end

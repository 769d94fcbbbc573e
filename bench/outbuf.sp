* Output driver duty, edges and power at 800 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/outbuf.sp
.option method=trap

* Set the supplies, with the driver on its own source for power
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}
vss vss 0 0

* Drive an 800 MHz clock through kit inverters
vclk clk_source 0 pulse(0 {vdd} 0 60p 60p 565p 1250p)
xdrive1 clk_source vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_2
xdrive2 clk_n vss vss vdd vdd in sky130_fd_sc_hd__inv_2
ccw_in in vss {20*0.2f*sw_fox_cap}  $ 20 um from the ring buffer

* Measure the input charge through a zero-volt source
vin_probe in in_dut 0
xdut in_dut out vdd_dut vss outbuf

* Load the output with the rated 0.5 pF
cload out vss 0.5p

.control
set num_threads=1
tran 5p 25n 0 5p
let vsup = v(vdd)[0]
let half = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup
echo "progress: transient done, measuring cycles 13 and 14 and the power over 10 to 20 ns"
meas tran in_rise when v(in)=half rise=13
meas tran in_fall when v(in)=half fall=13
meas tran in_next when v(in)=half rise=14
meas tran out_rise when v(out)=half rise=13
meas tran out_fall when v(out)=half fall=13
meas tran out_next when v(out)=half rise=14
meas tran r20 when v(out)=lo rise=14
meas tran r80 when v(out)=hi rise=14
meas tran f80 when v(out)=hi fall=14
meas tran f20 when v(out)=lo fall=14
meas tran supply_charge integ i(vdd_dut) from=10n to=20n
let charge_from = in_fall + 300e-12
let charge_to = in_next + 300e-12
meas tran input_charge integ i(vin_probe) from=charge_from to=charge_to
let duty_in_pct = 100*(in_fall - in_rise)/(in_next - in_rise)
let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
let duty_error_pct = duty_pct - duty_in_pct
let rise_ps = 1e12*(r80 - r20)
let fall_ps = 1e12*(f20 - f80)
let power_mw = -1e3*vsup*supply_charge/10e-9
let input_cap_ff = 1e15*input_charge/vsup
echo "duty_in_pct = $&duty_in_pct"
echo "duty_pct = $&duty_pct"
echo "duty_error_pct = $&duty_error_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
echo "input_cap_ff = $&input_cap_ff"
.endc
.end

* Bang-bang detector offset and clock-to-early delay
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/refbuf.sp
.include ../analog/bbpd.sp
.include ../analog/coarse_line.sp
.option method=trap

* Set the supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Drive the reference through 100 ohm, rising at 0.5 ns and 10.5 ns
vref ref_source 0 pulse(0 {vdd} 0.5n 300p 300p 4.7n 10n)
rref ref_source ref_in 100
xrefbuf ref_in clk vdd vss refbuf

* Load the clock with the multiplexer and the logic
xmux_ref0 clk vdd vdd vss vss vdd vdd mux_y0 sky130_fd_sc_hd__nand3_1
xmux_ref1 clk vdd vdd vss vss vdd vdd mux_y1 sky130_fd_sc_hd__nand3_1
xlogic_clk clk vss vss vdd vdd logic_clk sky130_fd_sc_hd__buf_2
ccw_clk clk vss {80*0.2f*sw_fox_cap}  $ 50 um to the logic and 30 um to the multiplexer and detector

* Drive the tap from the lattice replica NAND3
vtap tap_source 0 pulse({vdd} 0 10.5n 100p 100p 5n 20n)
xtap_inv tap_source vss vss vdd vdd tap_n sky130_fd_sc_hd__inv_1
xtap tap_n vdd vdd d vdd vss coarse_line_nand3
ccw_d d vss {20*0.2f*sw_fox_cap}  $ 20 um from the tap to the detector and window logic

* Load the tap with the window logic inverter
xwindow d vss vss vdd vdd window_y sky130_fd_sc_hd__inv_1

* Load the detector with one logic input
xdut clk d early vdd vss bbpd
xlogic_early early vss vss vdd vdd early_n sky130_fd_sc_hd__inv_1
ccw_early early vss {30*0.2f*sw_fox_cap}  $ 30 um to the logic

.control
set num_threads=1
option interp=0

* Define every value before the first run
* Vectors made after a run belong to that run's plot and vanish from the next one, so they are set up here in the constant plot.
let vsup = 0
let half = 0
let path = 0
let low = 0
let high = 0
let mid = 0
let count = 0
let decision = 0
let skew = 0
let resolve = 0
let worst_resolve = 0
let margin = 1
let position = 0
let clock = 0
let pulse_width = 0
let early_minus10 = 0
let early_plus10 = 0
let q_rise = 0
let q_fall = 0
let offset_ps = 0
let right_10ps = 0
let early_end = 0
let resolve_ps = 0
let settle = 0

* Measure the tap path with the tap edge at 10.5 ns
tran 1p 12n 0 2p
let vsup = v(vdd)[0]
let half = vsup/2
let settle = 0.9*vsup
meas tran clk_edge when v(clk)=half rise=2
meas tran tap_edge when v(d)=half fall=1 td=5n
let path = tap_edge - 10.5e-9
let clock = clk_edge
echo "progress: tap path $&path s, clock edge $&clock s"

* Bisect the tap edge position
let low = clock - path - 60e-12
let high = clock - path + 60e-12
while count < 20
  let mid = (low + high)/2
  alter @vtap[pulse] = [ $&vsup 0 $&mid 100p 100p 5n 20n ]
  tran 1p 12n 0 2p
  meas tran clk_edge when v(clk)=half rise=2
  meas tran tap_edge when v(d)=half fall=1 td=5n
  let separation = abs(v(xdut.outd) - v(xdut.outr))
  meas tran resolved when separation=settle rise=1 td=10n
  let resolve = resolved - clk_edge
  if resolve > worst_resolve
    let worst_resolve = resolve
  end
  let decision = v(early)[length(v(early))-1]
  let skew = tap_edge - clk_edge
  if decision > half
    let low = mid
  else
    let high = mid
  end
  let count = count + 1
end
let offset_ps = 1e12*skew
echo "progress: bisection done, slowest sense amplifier decision $&worst_resolve s"

* Hold the closest case until the next reference edge starts
alter @vtap[pulse] = [ $&vsup 0 $&mid 100p 100p 15n 40n ]
tran 1p 20.4n 0 2p
meas tran clk_edge when v(clk)=half rise=2
let early_end = v(early)[length(v(early))-1]
let margin = abs(early_end - half)/half

* Check the decision 10 ps either side of the clock
let position = clock - path - 10e-12
alter @vtap[pulse] = [ $&vsup 0 $&position 100p 100p 5n 20n ]
tran 1p 12n 0 2p
let early_minus10 = v(early)[length(v(early))-1] gt half
let position = clock - path + 10e-12
alter @vtap[pulse] = [ $&vsup 0 $&position 100p 100p 5n 20n ]
tran 1p 12n 0 2p
let early_plus10 = v(early)[length(v(early))-1] gt half
let right_10ps = early_minus10 and not early_plus10
echo "progress: early is $&early_minus10 at -10 ps and $&early_plus10 at +10 ps"

* Time the rising output with the tap 50 ps ahead
let position = clock - path - 50e-12
alter @vtap[pulse] = [ $&vsup 0 $&position 100p 100p 5n 20n ]
tran 1p 12n 0 2p
meas tran clk_edge when v(clk)=half rise=2
meas tran q_edge when v(early)=half rise=1 td=10n
let q_rise = q_edge - clk_edge

* Time the falling output with the tap low at the first edge and 50 ps late at the second
let position = clock - path + 50e-12
let pulse_width = position - 3.1e-9
alter @vtap[pulse] = [ 0 $&vsup 3n 100p 100p $&pulse_width 20n ]
tran 1p 12n 0 2p
meas tran clk_edge when v(clk)=half rise=2
meas tran q_edge when v(early)=half fall=1 td=10n
let q_fall = q_edge - clk_edge

* Print the figures
let clk_to_q_ps = 1e12*max(q_rise, q_fall)
let clk_to_q_rise_ps = 1e12*q_rise
let clk_to_q_fall_ps = 1e12*q_fall
let resolve_ps = 1e12*worst_resolve
echo "offset_ps = $&offset_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "right_10ps = $&right_10ps"
echo "resolve_ps = $&resolve_ps"
echo "early_margin = $&margin"
.endc
.end

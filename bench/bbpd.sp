* Bang-bang detector offset with the loop's loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* The supply comes with the corner from signoff, so the deck sets no vdd of its own.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/refbuf.sp
.include ../analog/coarse_line.sp
.include ../analog/fine_stage.sp
.include ../analog/dcdl.sp
.include ../analog/inj_mux.sp
.include ../analog/ringbuf.sp
.include ../analog/bbpd.sp
.param tedge=3.3n
.option method=trap

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Reference through 100 ohm and the reference buffer, one rising edge at 3 ns,
* loaded by the logic's input buffer as in the loop
vref ref_source 0 pulse(0 {vdd} 3n 300p 300p 4.7n 20n)
rref ref_source ref_in 100
xrefbuf ref_in ref_buf vdd vss refbuf
ccw_ref_buf ref_buf vss {80*0.2f*sw_fox_cap}  $ as in mdll_core
xlogic_ref ref_buf vss vss vdd vdd logic_ref sky130_fd_sc_hd__buf_1

* Last return of the line: r1 from a lattice NAND2, x0 held high
* r1 falls at 1.5 ns and opens the armed window, rises at tedge for the edge under test, and
* makes a free edge at 6.5 ns with the window closed. The gaps let osc settle under its fine load.
vr1 r1_source 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 {tedge} 0 {tedge+100p} {vdd} 4.5n {vdd} 4.6n 0 6.5n 0 6.6n {vdd})
xr1_inv r1_source vss vss vdd vdd r1_n sky130_fd_sc_hd__inv_1
xr1 r1_n vdd r1 vdd vss coarse_line_nand2
vx0 x0_source 0 {vdd}
xx0_inv x0_source vss vss vdd vdd x0_n sky130_fd_sc_hd__inv_1
xx0 x0_n vdd x0 vdd vss coarse_line_nand2
xreturn r1 x0 gate ring vdd vss coarse_line_nand3
xtap r1 x0 vdd tap vdd vss coarse_line_nand3
ccw_x0 x0 vss {5*0.2f*sw_fox_cap}  $ as in coarse_line
ccw_r1 r1 vss {8*0.2f*sw_fox_cap}  $ as in coarse_line
ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ as in mdll_core

* Multiplexer, started at 0.3 ns and armed before r1 falls
vsel sel_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd})
xsel_inv sel_source vss vss vdd vdd sel sky130_fd_sc_hd__inv_1
vrun run_source 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
xrun_inv run_source vss vss vdd vdd run sky130_fd_sc_hd__inv_1
xmux ring tap ref_buf sel run osc gate injected vdd vss inj_mux
xlogic_injected injected vss vss vdd vdd logic_injected sky130_fd_sc_hd__buf_1

* Line entry load, the line itself at code (1, 128) with gate from the multiplexer
xline osc ring_line tap_line gate code_off code_on code_on code_on code_on code_on code_on code_on
+ code_on code_on code_on code_on code_on code_on code_on code_on
+ code_on code_off code_on code_off code_off code_off code_off code_off
+ code_off code_off code_off code_off code_off code_off code_off code_off
+ code_off code_off code_off code_off code_off code_off code_off code_off code_off code_off
+ code_off code_off code_off code_off code_off code_on code_on code_on code_on code_on code_on code_on
+ code_on code_off code_off code_off code_off code_off code_off code_off vdd vss dcdl
vcode_on code_on_n 0 0
xcode_on code_on_n vss vss vdd vdd code_on sky130_fd_sc_hd__inv_1
vcode_off code_off_n 0 {vdd}
xcode_off code_off_n vss vss vdd vdd code_off sky130_fd_sc_hd__inv_1
xringbuf osc rclk vdd vss ringbuf
cload_rclk rclk vss 28f
ccw_osc osc vss {5*0.2f*sw_fox_cap}  $ as in mdll_core

* Detector with one logic input on early, starting with early low
* so that the timing run sees early rise.
xdut ref_buf tap early vdd vss bbpd
xlogic_early early vss vss vdd vdd logic_early sky130_fd_sc_hd__buf_1
ccw_early early vss {50*0.2f*sw_fox_cap}  $ as in mdll_core
.ic v(xdut.a)=0 v(xdut.b)={vdd}

.control
set num_threads=1
option interp=0

* Define every value before the first run
* Vectors made after a run belong to that run's plot and vanish from the next one, so they are set up here in the constant plot.
let vsup = 0
let half = 0
let low = 0
let high = 0
let mid = 0
let count = 0
let decision = 0
let skew = 0
let offset_ps = 0
let own_ps = 0
let tap_skew_ps = 0
let ref_skew_ps = 0
let early_minus10 = 0
let early_plus10 = 0
let lo_tap = 0
let hi_tap = 0
let injected_ps = 0
let right_10ps = 0
let position = 0
let lo_skew = 0
let hi_skew = 0
let clk_to_q_ps = 0
let q_edge_ps = 0
let x_ps = 0

* Find the tap-to-ref_b skew of an edge at 3.3 ns, and the replica skews
tran 1p 7.2n 0 2p
let vsup = v(vdd)[0]
let half = vsup/2
meas tran t_ring1 when v(ring)=half fall=1 td=6.2n
meas tran t_tap1 when v(tap)=half fall=1 td=6.2n
meas tran t_refb when v(xmux.ref_b)=half fall=1 td=2.5n
meas tran t_copy when v(xdut.ref_copy)=half fall=1 td=2.5n
meas tran t_tap2 when v(tap)=half fall=1 td=2n
let tap_skew_ps = 1e12*(t_ring1 - t_tap1)
let ref_skew_ps = 1e12*(t_copy - t_refb)
let x_ps = 1e12*(t_refb - t_tap2)
echo "progress: free edge ring minus tap $&tap_skew_ps ps, ref_copy minus ref_b $&ref_skew_ps ps"
echo "progress: ref_b falls $&x_ps ps after the tap with the edge at 3.3 ns"

* Bisect the edge position for the point where early changes
* early high means the tap fell first, so a later edge moves the decision towards low.
let low = 3.3e-9 + (t_refb - t_tap2) - 80e-12
let high = 3.3e-9 + (t_refb - t_tap2) + 80e-12
let lo_skew = 1
let hi_skew = -1
let lo_tap = -1
let hi_tap = 1
while count < 9
  let mid = (low + high)/2
  alterparam tedge = $&mid
  reset
  tran 1p 4.4n 0 2p
  meas tran t_tap2 when v(tap)=half fall=1 td=2n
  meas tran t_refb when v(xmux.ref_b)=half fall=1 td=2.5n
  meas tran clk_edge when v(ref_buf)=half rise=1
  let skew = t_refb - t_tap2
  let decision = v(early)[length(v(early))-1]
  if decision > half
    let low = mid
    let lo_skew = skew
    let lo_tap = t_tap2 - clk_edge
  else
    let high = mid
    let hi_skew = skew
    let hi_tap = t_tap2 - clk_edge
  end
  let count = count + 1
end
if lo_skew < hi_skew
  echo "error: early is not monotonic in the edge position"
  quit 1
end
if lo_skew > 0.5
  echo "error: early never went high in the search range"
  quit 1
end
if hi_skew < -0.5
  echo "error: early never went low in the search range"
  quit 1
end
let injected_ps = 1e12*(lo_skew + hi_skew)/2
let own_ps = injected_ps - tap_skew_ps
let offset_ps = 1e12*(lo_tap + hi_tap)/2
echo "progress: bisection done, early changes with ref_b $&injected_ps ps after the tap"

* Check the decision 10 ps either side
let mid = (low + high)/2
let position = mid - 10e-12
alterparam tedge = $&position
reset
tran 1p 4.4n 0 2p
let early_minus10 = v(early)[length(v(early))-1] gt half
let position = mid + 10e-12
alterparam tedge = $&position
reset
tran 1p 4.4n 0 2p
let early_plus10 = v(early)[length(v(early))-1] gt half
let right_10ps = early_minus10 and not early_plus10
echo "progress: early is $&early_minus10 with the edge 10 ps earlier and $&early_plus10 10 ps later"

* Time early from the reference edge with the tap 50 ps ahead
let position = mid - 50e-12
alterparam tedge = $&position
reset
tran 1p 4.4n 0 2p
meas tran clk_edge when v(ref_buf)=half rise=1
meas tran q_edge when v(early)=half rise=1 td=2.5n
let clk_to_q_ps = 1e12*(q_edge - clk_edge)

* Print the figures
echo "offset_ps = $&offset_ps"
echo "injected_minus_tap_ps = $&injected_ps"
echo "injected_minus_own_ps = $&own_ps"
echo "tap_skew_ps = $&tap_skew_ps"
echo "ref_skew_ps = $&ref_skew_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "right_10ps = $&right_10ps"
.endc
.end

* Detector offset at osc with the loop's loads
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
* Code of the ring, replaced by the search for eight times the reference
.param coarse=0
.param fine=128

* Window request and edge under test, set by the control section
.param tsel_rise=100n
.param tsel_fall=101n
.param tref=102n
.option method=trap

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Reference through 100 ohm with 300 ps edges
* The first pulse starts the ring, and the edge at tref is the one under test.
vref ref_source 0 pwl(0 0 0.4n 0 0.7n {vdd} 1.3n {vdd} 1.6n 0 {tref} 0 {tref+300p} {vdd})
rref ref_source ref_in 100
xrefbuf ref_in ref_buf vdd vss refbuf
xlogic_ref ref_buf vss vss vdd vdd logic_ref sky130_fd_sc_hd__buf_1
ccw_ref_buf ref_buf vss {80*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic, 30 um to the multiplexer and detector

* Ring at the code (coarse, fine), started by run at 0.2 ns
xline osc ring tap gate s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 vdd vss dcdl
xmux ring tap ref_buf sel run osc gate injected vdd vss inj_mux
ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to the window logic and the detector, as in mdll_core
ccw_ring ring vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from the fine array to inj_mux, as in mdll_core
ccw_gate gate vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from inj_mux to the line, as in mdll_core

* Drive the code bits through kit inverters
* Coarse elements below the code turn, the next one is past-turn, fine units and segments are thermometer coded.
vs0 s0_n 0 {0 < coarse ? vdd : 0}
xs0 s0_n vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
vs1 s1_n 0 {1 < coarse ? vdd : 0}
xs1 s1_n vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
vs2 s2_n 0 {2 < coarse ? vdd : 0}
xs2 s2_n vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
vs3 s3_n 0 {3 < coarse ? vdd : 0}
xs3 s3_n vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
vs4 s4_n 0 {4 < coarse ? vdd : 0}
xs4 s4_n vss vss vdd vdd s4 sky130_fd_sc_hd__inv_1
vs5 s5_n 0 {5 < coarse ? vdd : 0}
xs5 s5_n vss vss vdd vdd s5 sky130_fd_sc_hd__inv_1
vs6 s6_n 0 {6 < coarse ? vdd : 0}
xs6 s6_n vss vss vdd vdd s6 sky130_fd_sc_hd__inv_1
vs7 s7_n 0 {7 < coarse ? vdd : 0}
xs7 s7_n vss vss vdd vdd s7 sky130_fd_sc_hd__inv_1
vs8 s8_n 0 {8 < coarse ? vdd : 0}
xs8 s8_n vss vss vdd vdd s8 sky130_fd_sc_hd__inv_1
vs9 s9_n 0 {9 < coarse ? vdd : 0}
xs9 s9_n vss vss vdd vdd s9 sky130_fd_sc_hd__inv_1
vs10 s10_n 0 {10 < coarse ? vdd : 0}
xs10 s10_n vss vss vdd vdd s10 sky130_fd_sc_hd__inv_1
vs11 s11_n 0 {11 < coarse ? vdd : 0}
xs11 s11_n vss vss vdd vdd s11 sky130_fd_sc_hd__inv_1
vs12 s12_n 0 {12 < coarse ? vdd : 0}
xs12 s12_n vss vss vdd vdd s12 sky130_fd_sc_hd__inv_1
vs13 s13_n 0 {13 < coarse ? vdd : 0}
xs13 s13_n vss vss vdd vdd s13 sky130_fd_sc_hd__inv_1
vs14 s14_n 0 {14 < coarse ? vdd : 0}
xs14 s14_n vss vss vdd vdd s14 sky130_fd_sc_hd__inv_1
vs15 s15_n 0 {15 < coarse ? vdd : 0}
xs15 s15_n vss vss vdd vdd s15 sky130_fd_sc_hd__inv_1
vt0 t0_n 0 {(0 < coarse || 0 == coarse + 1) ? 0 : vdd}
xt0 t0_n vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
vt1 t1_n 0 {(1 < coarse || 1 == coarse + 1) ? 0 : vdd}
xt1 t1_n vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
vt2 t2_n 0 {(2 < coarse || 2 == coarse + 1) ? 0 : vdd}
xt2 t2_n vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
vt3 t3_n 0 {(3 < coarse || 3 == coarse + 1) ? 0 : vdd}
xt3 t3_n vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
vt4 t4_n 0 {(4 < coarse || 4 == coarse + 1) ? 0 : vdd}
xt4 t4_n vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
vt5 t5_n 0 {(5 < coarse || 5 == coarse + 1) ? 0 : vdd}
xt5 t5_n vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1
vt6 t6_n 0 {(6 < coarse || 6 == coarse + 1) ? 0 : vdd}
xt6 t6_n vss vss vdd vdd t6 sky130_fd_sc_hd__inv_1
vt7 t7_n 0 {(7 < coarse || 7 == coarse + 1) ? 0 : vdd}
xt7 t7_n vss vss vdd vdd t7 sky130_fd_sc_hd__inv_1
vt8 t8_n 0 {(8 < coarse || 8 == coarse + 1) ? 0 : vdd}
xt8 t8_n vss vss vdd vdd t8 sky130_fd_sc_hd__inv_1
vt9 t9_n 0 {(9 < coarse || 9 == coarse + 1) ? 0 : vdd}
xt9 t9_n vss vss vdd vdd t9 sky130_fd_sc_hd__inv_1
vt10 t10_n 0 {(10 < coarse || 10 == coarse + 1) ? 0 : vdd}
xt10 t10_n vss vss vdd vdd t10 sky130_fd_sc_hd__inv_1
vt11 t11_n 0 {(11 < coarse || 11 == coarse + 1) ? 0 : vdd}
xt11 t11_n vss vss vdd vdd t11 sky130_fd_sc_hd__inv_1
vt12 t12_n 0 {(12 < coarse || 12 == coarse + 1) ? 0 : vdd}
xt12 t12_n vss vss vdd vdd t12 sky130_fd_sc_hd__inv_1
vt13 t13_n 0 {(13 < coarse || 13 == coarse + 1) ? 0 : vdd}
xt13 t13_n vss vss vdd vdd t13 sky130_fd_sc_hd__inv_1
vt14 t14_n 0 {(14 < coarse || 14 == coarse + 1) ? 0 : vdd}
xt14 t14_n vss vss vdd vdd t14 sky130_fd_sc_hd__inv_1
vt15 t15_n 0 {(15 < coarse || 15 == coarse + 1) ? 0 : vdd}
xt15 t15_n vss vss vdd vdd t15 sky130_fd_sc_hd__inv_1
vf0 f0_n 0 {fine - 16*floor(fine/16) > 0 ? 0 : vdd}
xf0 f0_n vss vss vdd vdd f0 sky130_fd_sc_hd__inv_1
vf1 f1_n 0 {fine - 16*floor(fine/16) > 1 ? 0 : vdd}
xf1 f1_n vss vss vdd vdd f1 sky130_fd_sc_hd__inv_1
vf2 f2_n 0 {fine - 16*floor(fine/16) > 2 ? 0 : vdd}
xf2 f2_n vss vss vdd vdd f2 sky130_fd_sc_hd__inv_1
vf3 f3_n 0 {fine - 16*floor(fine/16) > 3 ? 0 : vdd}
xf3 f3_n vss vss vdd vdd f3 sky130_fd_sc_hd__inv_1
vf4 f4_n 0 {fine - 16*floor(fine/16) > 4 ? 0 : vdd}
xf4 f4_n vss vss vdd vdd f4 sky130_fd_sc_hd__inv_1
vf5 f5_n 0 {fine - 16*floor(fine/16) > 5 ? 0 : vdd}
xf5 f5_n vss vss vdd vdd f5 sky130_fd_sc_hd__inv_1
vf6 f6_n 0 {fine - 16*floor(fine/16) > 6 ? 0 : vdd}
xf6 f6_n vss vss vdd vdd f6 sky130_fd_sc_hd__inv_1
vf7 f7_n 0 {fine - 16*floor(fine/16) > 7 ? 0 : vdd}
xf7 f7_n vss vss vdd vdd f7 sky130_fd_sc_hd__inv_1
vf8 f8_n 0 {fine - 16*floor(fine/16) > 8 ? 0 : vdd}
xf8 f8_n vss vss vdd vdd f8 sky130_fd_sc_hd__inv_1
vf9 f9_n 0 {fine - 16*floor(fine/16) > 9 ? 0 : vdd}
xf9 f9_n vss vss vdd vdd f9 sky130_fd_sc_hd__inv_1
vf10 f10_n 0 {fine - 16*floor(fine/16) > 10 ? 0 : vdd}
xf10 f10_n vss vss vdd vdd f10 sky130_fd_sc_hd__inv_1
vf11 f11_n 0 {fine - 16*floor(fine/16) > 11 ? 0 : vdd}
xf11 f11_n vss vss vdd vdd f11 sky130_fd_sc_hd__inv_1
vf12 f12_n 0 {fine - 16*floor(fine/16) > 12 ? 0 : vdd}
xf12 f12_n vss vss vdd vdd f12 sky130_fd_sc_hd__inv_1
vf13 f13_n 0 {fine - 16*floor(fine/16) > 13 ? 0 : vdd}
xf13 f13_n vss vss vdd vdd f13 sky130_fd_sc_hd__inv_1
vf14 f14_n 0 {fine - 16*floor(fine/16) > 14 ? 0 : vdd}
xf14 f14_n vss vss vdd vdd f14 sky130_fd_sc_hd__inv_1
vf15 f15_n 0 {floor(fine/16) > 0 ? 0 : vdd}
xf15 f15_n vss vss vdd vdd f15 sky130_fd_sc_hd__inv_1
vf16 f16_n 0 {floor(fine/16) > 1 ? 0 : vdd}
xf16 f16_n vss vss vdd vdd f16 sky130_fd_sc_hd__inv_1
vf17 f17_n 0 {floor(fine/16) > 2 ? 0 : vdd}
xf17 f17_n vss vss vdd vdd f17 sky130_fd_sc_hd__inv_1
vf18 f18_n 0 {floor(fine/16) > 3 ? 0 : vdd}
xf18 f18_n vss vss vdd vdd f18 sky130_fd_sc_hd__inv_1
vf19 f19_n 0 {floor(fine/16) > 4 ? 0 : vdd}
xf19 f19_n vss vss vdd vdd f19 sky130_fd_sc_hd__inv_1
vf20 f20_n 0 {floor(fine/16) > 5 ? 0 : vdd}
xf20 f20_n vss vss vdd vdd f20 sky130_fd_sc_hd__inv_1
vf21 f21_n 0 {floor(fine/16) > 6 ? 0 : vdd}
xf21 f21_n vss vss vdd vdd f21 sky130_fd_sc_hd__inv_1
vf22 f22_n 0 {floor(fine/16) > 7 ? 0 : vdd}
xf22 f22_n vss vss vdd vdd f22 sky130_fd_sc_hd__inv_1
vf23 f23_n 0 {floor(fine/16) > 8 ? 0 : vdd}
xf23 f23_n vss vss vdd vdd f23 sky130_fd_sc_hd__inv_1
vf24 f24_n 0 {floor(fine/16) > 9 ? 0 : vdd}
xf24 f24_n vss vss vdd vdd f24 sky130_fd_sc_hd__inv_1
vf25 f25_n 0 {floor(fine/16) > 10 ? 0 : vdd}
xf25 f25_n vss vss vdd vdd f25 sky130_fd_sc_hd__inv_1
vf26 f26_n 0 {floor(fine/16) > 11 ? 0 : vdd}
xf26 f26_n vss vss vdd vdd f26 sky130_fd_sc_hd__inv_1
vf27 f27_n 0 {floor(fine/16) > 12 ? 0 : vdd}
xf27 f27_n vss vss vdd vdd f27 sky130_fd_sc_hd__inv_1
vf28 f28_n 0 {floor(fine/16) > 13 ? 0 : vdd}
xf28 f28_n vss vss vdd vdd f28 sky130_fd_sc_hd__inv_1
vf29 f29_n 0 {floor(fine/16) > 14 ? 0 : vdd}
xf29 f29_n vss vss vdd vdd f29 sky130_fd_sc_hd__inv_1
vrun run_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xrun_inv run_source vss vss vdd vdd run sky130_fd_sc_hd__inv_1

* Window request for one ring cycle, set from the free-running edges
vsel sel_source 0 pwl(0 {vdd} {tsel_rise} {vdd} {tsel_rise+50p} 0 {tsel_fall} 0 {tsel_fall+50p} {vdd})
xsel_inv sel_source vss vss vdd vdd sel sky130_fd_sc_hd__inv_1

* Loads of the ring outputs and the injected flag
xringbuf osc rclk vdd vss ringbuf
cload_osc osc vss 2f  $ st_retime clock input
ccw_osc osc vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1 to ringbuf and st_retime, as in mdll_core
cload_rclk rclk vss 19f  $ div8 and outbuf inputs
ccw_rclk rclk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf
xlogic_injected injected vss vss vdd vdd logic_injected sky130_fd_sc_hd__buf_1
ccw_injected injected vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic

* Detector with one logic input on early
xdut ref_buf tap early vdd vss bbpd
xlogic_early early vss vss vdd vdd logic_early sky130_fd_sc_hd__buf_1
ccw_early early vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic

.control
set num_threads=1
option interp=0

* Define every value before the first run
* Vectors made after a run belong to that run's plot and vanish from the next one, so they are set up here in the constant plot.
let vsup = 0
let half = 0
let t_fall1 = 0
let t_rise = 0
let t_fall = 0
let t_own = 0
let t_ring = 0
let delay = 0
let low = 0
let high = 0
let mid = 0
let count = 0
let decision = 0
let seen_early = 0
let seen_late = 0
let low_offset = 0
let high_offset = 0
let low_copy = 0
let high_copy = 0
let offset_ps = 0
let copy_lag_ps = 0
let tap_lag_ps = 0
let position = 0
let period_ps = 0
let stop = 0
let t_refbuf = 0
let low_skew = 0
let high_skew = 0
let threshold_ps = 0
let target = 1250e-12
let coarse_now = 0
let fine_now = 128
let found = 0
let period_a = 0
let period_b = 0
let fine_a = 0
let fine_b = 0
let guess = 0
let step = 0

* Find the code nearest eight times the loop's 100 MHz reference
* A band code is taken when its period at fine 128 passes the target, or the one
* before it when that lies nearer, because the loop's search settles on the band
* code that holds the lock period nearest the middle of its fine range.
let vsup = 0
while found = 0
  alterparam coarse = $&coarse_now
  alterparam fine = 128
  reset
  tran 2p 6n 0 4p
  let vsup = v(vdd)[0]
  let half = vsup/2
  meas tran t_fall1 when v(tap)=half fall=1 td=2.2n
  meas tran t_fall when v(tap)=half fall=2 td=2.2n
  let period_b = t_fall - t_fall1
  echo "progress: code ($&coarse_now, 128) runs at $&period_b s"
  if period_b > target
    let found = 1
    if coarse_now > 0
      if target - period_a < period_b - target
        let coarse_now = coarse_now - 1
        let period_b = period_a
      end
    end
  else
    if coarse_now = 4
      echo "error: coarse 4 at fine 128 is still faster than eight times the reference"
      quit 1
    end
    let period_a = period_b
    let coarse_now = coarse_now + 1
  end
end

* Walk the fine code by secants from fine 128
let fine_b = 128
let fine_a = 0
if period_b < target
  let fine_a = 255
end
let count = 0
while count < 3
  alterparam coarse = $&coarse_now
  alterparam fine = $&fine_a
  reset
  tran 2p 6n 0 4p
  meas tran t_fall1 when v(tap)=half fall=1 td=2.2n
  meas tran t_fall when v(tap)=half fall=2 td=2.2n
  let period_a = t_fall - t_fall1
  echo "progress: code ($&coarse_now, $&fine_a) runs at $&period_a s"
  let step = (period_b - period_a)/(fine_b - fine_a)
  let guess = fine_a + floor((target - period_a)/step + 0.5)
  if guess < 0
    let guess = 0
  end
  if guess > 255
    let guess = 255
  end
  if guess = fine_a
    let count = 3
  end
  let fine_b = fine_a
  let period_b = period_a
  let fine_a = guess
  let count = count + 1
end
let fine_now = fine_a
alterparam coarse = $&coarse_now
alterparam fine = $&fine_now
reset
echo "progress: code ($&coarse_now, $&fine_now) is taken"

* Run the ring free and take the edge under test after 2.2 ns
tran 2p 6.5n 0 4p
meas tran t_fall1 when v(tap)=half fall=1 td=2.2n
meas tran t_rise when v(tap)=half rise=1 td=$&t_fall1
meas tran t_fall when v(tap)=half fall=1 td=$&t_rise
meas tran t_ring when v(ring)=half fall=1 td=$&t_rise
meas tran t_own when v(osc)=half rise=1 td=$&t_rise
meas tran t_copy0 when v(xdut.ref_copy)=half fall=1
let delay = t_copy0 - 0.55e-9
let period_ps = 1e12*(t_fall - t_fall1)
let tap_lag_ps = 1e12*(t_fall - t_ring)
let stop = t_fall + 0.6e-9
echo "progress: free ring period $&period_ps ps, tap falls $&tap_lag_ps ps after ring"
if period_ps < 500
  echo "error: the ring runs faster than 2 GHz, so it did not start as set"
  quit 1
end
if t_own < t_fall
  echo "error: no osc rise after the edge under test"
  quit 1
end

* Request the window over the tap rise before the edge under test
let position = (t_fall1 + t_rise)/2
alterparam tsel_rise = $&position
let position = (t_rise + t_fall)/2
alterparam tsel_fall = $&position

* Bisect the reference edge for the point where early changes
* early is high when the tap fell first, so a later reference edge keeps it high.
let low = t_fall - delay - 250e-12
let high = t_fall - delay - 50e-12
while count < 8
  let mid = (low + high)/2
  alterparam tref = $&mid
  reset
  tran 2p $&stop 0 4p
  meas tran t_inj when v(osc)=half rise=1 td=$&t_rise
  meas tran t_refb when v(xmux.ref_b)=half fall=1 td=$&t_rise
  meas tran t_copy when v(xdut.ref_copy)=half fall=1 td=$&t_rise
  meas tran t_refbuf when v(ref_buf)=half rise=1 td=$&t_rise
  let decision = v(early)[length(v(early))-1]
  if decision > half
    let high = mid
    let seen_early = 1
    let high_offset = t_inj - t_own
    let high_copy = t_copy - t_refb
    let high_skew = t_fall - t_refbuf
  else
    let low = mid
    let seen_late = 1
    let low_offset = t_inj - t_own
    let low_copy = t_copy - t_refb
    let low_skew = t_fall - t_refbuf
  end
  let count = count + 1
end
if seen_early = 0
  echo "error: early never stayed high in the search range"
  quit 1
end
if seen_late = 0
  echo "error: early never went low in the search range"
  quit 1
end
let offset_ps = 1e12*(low_offset + high_offset)/2
let copy_lag_ps = 1e12*(low_copy + high_copy)/2
let threshold_ps = 1e12*(low_skew + high_skew)/2
echo "progress: early changes with the injected edge $&offset_ps ps after the own edge at osc"

* Print the figures
echo "offset_ps = $&offset_ps"
echo "threshold_ps = $&threshold_ps"
echo "coarse = $&coarse_now"
echo "fine = $&fine_now"
echo "copy_lag_ps = $&copy_lag_ps"
echo "tap_lag_ps = $&tap_lag_ps"
echo "period_ps = $&period_ps"
.endc
.end

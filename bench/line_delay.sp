* Delay line alone, driver input to out over the coarse codes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/coarse_line.sp
.include ../analog/fine_stage.sp
.include ../analog/dcdl.sp
.include ../analog/inj_mux.sp
.include ../analog/ringbuf.sp
.include ../analog/bbpd.sp
.param coarse=0
.param fine=0
.param width=3n
.option method=trap klu

* Supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Line under test with the gate held high
xdut in out tap gate s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 vdd vss dcdl
vgate gate_n 0 0
xgate gate_n vss vss vdd vdd gate sky130_fd_sc_hd__inv_1
ccw_gate gate vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from inj_mux to the line, as in mdll_core

* Drive in through a kit inverter of about the strength of the multiplexer's output NAND2
* inv_4 has 4 um of pmos and 2.6 um of nmos against the NAND2's 4.2 um pmos and two 2.1 um stacks.
vdrive drive 0 pulse({vdd} 0 50p 50p 50p {width} 1)
xdrive drive vss vss vdd vdd in sky130_fd_sc_hd__inv_4
ccw_in in vss {25*0.2f*sw_fox_cap}  $ 15 um of metal 1 to ringbuf and st_retime and 10 um of metal 2 in inj_mux, as in the ring

* Load out with the multiplexer's output NAND2, reference side held high
xmux_out out vdd mux_osc vdd vss inj_mux_out_nand2
xmux_buf mux_osc mux_clk vdd vss ringbuf
ccw_out out vss {15*0.2f*sw_fox_cap}  $ 10 um of metal 1 in inj_mux and 5 um in mdll_core

* Load tap with the detector, its clock held low
xdetector vss tap early vdd vss bbpd
ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to bbpd and inj_mux, as in mdll_core

* Drive the code bits through kit inverters
* Elements below the code pass forward, the code's element turns and the next one is past-turn.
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
* Fine units and segments are thermometer coded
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

.control
set num_threads=1
save v(drive) v(in) v(out) v(vdd)

* Define every value in the constant plot before the first run
* Vectors made after a run belong to that run's plot and vanish with it.
let delay = vector(32)*0
let from_in = vector(32)*0
let rise_last = 0
let fall_last = 0
let vsup = 0
let half = 0
let index = 0
let coarse_now = 0
let fine_now = 0
let width = 3e-9
let stop = 0
let longest = 0
let in_late = 0
let grow = 0
let rise_ps = 0
let fall_ps = 0
let settled = 0
let in_high_min = 10
let in_low_max = -10
let out_high_min = 10
let out_low_max = -10
let slow = 0
let fast = 0
let range = 0
let range_next = 0
let overlap = 0
let overlap_min_pct = 1e6
let overlap_min_coarse = -1
let overlap_from_in_min_pct = 1e6

* Run every coarse code at both fine ends
while coarse_now < 16
  let fine_now = 0
  while fine_now < 256

    * Hold the input until out has settled, from the edges seen so far
    * The first run is long enough for ss_hot. Later runs allow the slowest input edge and delay seen,
    * plus the largest rise in delay from one run to the next and 0.3 ns to settle.
    if index > 0
      let width = in_late + longest + grow + 0.3e-9
    end
    let stop = 2*width + 0.1e-9
    alterparam coarse = $&coarse_now
    alterparam fine = $&fine_now
    alterparam width = $&width
    reset

    * Cap the step at 10 ps as the loop bench does. At tt a 5 ps cap moved the delays at (2, 255) and (15, 255) by 2.4 ps at most.
    tran 1p $&stop 0 10p
    let vsup = v(vdd)[0]
    let half = vsup/2

    * Time both edges at half the supply
    meas tran drive_fall when v(drive)=half fall=1
    meas tran drive_rise when v(drive)=half rise=1
    meas tran in_rise when v(in)=half rise=1
    meas tran in_fall when v(in)=half fall=1
    meas tran out_rise when v(out)=half rise=1
    meas tran out_fall when v(out)=half fall=1
    let settled = in_fall - out_rise
    if out_rise < in_rise or settled < 0.2e-9 or out_fall < in_fall
      echo "error: out does not follow in and settle at code ($&coarse_now, $&fine_now)"
      quit 1
    end
    * The line's delay counts from the driver's input, because most fine load sits on in and
    * its delay lies in the driving edge
    let rise_ps = 1e12*(out_rise - in_rise)
    let fall_ps = 1e12*(out_fall - in_fall)
    let from_in[index] = (rise_ps + fall_ps)/2
    let delay[index] = 1e12*(out_rise - drive_fall + out_fall - drive_rise)/2

    * Keep the worst levels that in and out reach
    meas tran in_high max v(in) from=in_rise to=in_fall
    meas tran in_low min v(in) from=in_fall to=stop
    meas tran out_high max v(out) from=out_rise to=in_fall
    meas tran out_low min v(out) from=out_fall to=stop
    if in_high < in_high_min
      let in_high_min = in_high
    end
    if in_low > in_low_max
      let in_low_max = in_low
    end
    if out_high < out_high_min
      let out_high_min = out_high
    end
    if out_low > out_low_max
      let out_low_max = out_low
    end
    echo "progress: code ($&coarse_now, $&fine_now) rise $&rise_ps ps, fall $&fall_ps ps, out $&out_low to $&out_high V"

    * Track the slowest edges for the next run
    if in_rise > in_late
      let in_late = in_rise
    end
    if 1e-12*rise_ps > longest
      let longest = 1e-12*rise_ps
    end
    if 1e-12*fall_ps > longest
      let longest = 1e-12*fall_ps
    end
    if index > 0
      if 1e-12*(rise_ps - rise_last) > grow
        let grow = 1e-12*(rise_ps - rise_last)
      end
      if 1e-12*(fall_ps - fall_last) > grow
        let grow = 1e-12*(fall_ps - fall_last)
      end
    else
      let grow = longest
    end
    let rise_last = rise_ps
    let fall_last = fall_ps
    destroy all

    let index = index + 1
    let fine_now = fine_now + 255
  end
  let coarse_now = coarse_now + 1
end

* Refuse delays from edges that do not swing rail to rail
let in_high_min_pct = 100*in_high_min/vsup
let in_low_max_pct = 100*in_low_max/vsup
let out_high_min_pct = 100*out_high_min/vsup
let out_low_max_pct = 100*out_low_max/vsup
echo "in_high_min_pct = $&in_high_min_pct"
echo "in_low_max_pct = $&in_low_max_pct"
echo "out_high_min_pct = $&out_high_min_pct"
echo "out_low_max_pct = $&out_low_max_pct"
if in_high_min_pct < 95 or out_high_min_pct < 95 or in_low_max_pct > 5 or out_low_max_pct > 5
  echo "error: in or out stops more than 5% short of a rail"
  quit 1
end

* Overlap of each coarse code's fine range with the next one's
let coarse_now = 0
while coarse_now < 15
  let index = 2*coarse_now
  let slow = delay[index + 1]
  let fast = delay[index + 2]
  let range = delay[index + 1] - delay[index]
  let range_next = delay[index + 3] - delay[index + 2]
  if range_next > range
    let range = range_next
  end
  let overlap = 100*(slow - fast)/range
  echo "progress: coarse $&coarse_now and the next overlap by $&overlap % of a fine range"
  if overlap < overlap_min_pct
    let overlap_min_pct = overlap
    let overlap_min_coarse = coarse_now
  end

  * Same overlap from in, which leaves out the fine loads on in
  let slow = from_in[index + 1]
  let fast = from_in[index + 2]
  let range = from_in[index + 1] - from_in[index]
  let range_next = from_in[index + 3] - from_in[index + 2]
  if range_next > range
    let range = range_next
  end
  let overlap = 100*(slow - fast)/range
  if overlap < overlap_from_in_min_pct
    let overlap_from_in_min_pct = overlap
  end
  let coarse_now = coarse_now + 1
end

* Print the figures
let delay_min_ps = delay[0]
let delay_max_ps = delay[31]
echo "overlap_min_pct = $&overlap_min_pct"
echo "overlap_min_coarse = $&overlap_min_coarse"
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "overlap_from_in_min_pct = $&overlap_from_in_min_pct"
.endc
.end

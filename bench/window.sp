* Injection window and timeout testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* The supply comes with the corner from signoff, so the deck sets no vdd of its own.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param coarse=0
.param fine=232
.param tref=100n
.param tref1=3n
.param thigh=4n
.param miss=0
.param tmiss=1
.param inject=1
.include ../analog/coarse_line.sp
.include ../analog/fine_stage.sp
.include ../analog/dcdl.sp
.include ../analog/inj_mux.sp
.include ../analog/ringbuf.sp
.include ../analog/div8.sp
.include ../analog/refbuf.sp
.include ../analog/bbpd.sp
.csparam vsupply={vdd}
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* Open ring with its divider
xline osc ring tap gate s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 vdd vss dcdl
xmux ring tap ref_buf sel run osc gate injected vdd vss inj_mux
xbuf osc clk vdd vss ringbuf
xdiv clk rst_n inj_en run_req sel run ld div_clk q0 q1 q2 q3 vdd vss div8

* Ring clock load, estimated as 20 fF of st_retime and outbuf inputs
cload_clk clk vss 20f
ccw_clk clk vss {40*0.2f*sw_fox_cap}  $ 40 um of metal 2 to st_retime and outbuf

* Tap and reference loads as in mdll_core, with the detector on both
ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ as in mdll_core
ccw_ref_buf ref_buf vss {80*0.2f*sw_fox_cap}  $ as in mdll_core
xbbpd ref_buf tap early vdd vss bbpd
xlearly early vss vss vdd vdd learly sky130_fd_sc_hd__inv_1
ccw_early early vss {50*0.2f*sw_fox_cap}  $ as in mdll_core

* Divider and flag loads, copies of the next inputs
xlld ld vdd vss vss vdd vdd lld sky130_fd_sc_hd__nand2_1
xldiv div_clk vss vss vdd vdd ldiv sky130_fd_sc_hd__inv_2
xlq0 q0 vss vss vdd vdd lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 vss vss vdd vdd lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 vss vss vdd vdd lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 vss vss vdd vdd lq3 sky130_fd_sc_hd__inv_1
xlinj injected vss vss vdd vdd linj sky130_fd_sc_hd__inv_1

* Reference through 100 ohm and the reference buffer, first edge at tref1
* The second source cancels the edge at tmiss when miss is 1, with the same 300 ps slopes.
vref ref_mid 0 pulse(0 {vdd} {tref1} 300p 300p {thigh} {tref})
vmiss ref_src ref_mid pulse(0 {-vdd*miss} {tmiss} 300p 300p {thigh} 1)
rref ref_src ref_in 100
xrefbuf ref_in ref_buf vdd vss refbuf

* Reset, then start the ring while ref is low
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vreq req_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
vinj inj_src 0 {vdd*(1 - inject)}
xrst rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1
xreq req_src vss vss vdd vdd run_req sky130_fd_sc_hd__inv_1
xinj inj_src vss vss vdd vdd inj_en sky130_fd_sc_hd__inv_1

* Code bits through kit inverters
vs0 s0_n 0 {vdd*(0 >= coarse ? 0 : 1)}
xs0 s0_n vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
vt0 t0_n 0 {vdd*(0 < coarse || 0 == coarse+1 ? 0 : 1)}
xt0 t0_n vss vss vdd vdd t0 sky130_fd_sc_hd__inv_1
vs1 s1_n 0 {vdd*(1 >= coarse ? 0 : 1)}
xs1 s1_n vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
vt1 t1_n 0 {vdd*(1 < coarse || 1 == coarse+1 ? 0 : 1)}
xt1 t1_n vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
vs2 s2_n 0 {vdd*(2 >= coarse ? 0 : 1)}
xs2 s2_n vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1
vt2 t2_n 0 {vdd*(2 < coarse || 2 == coarse+1 ? 0 : 1)}
xt2 t2_n vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
vs3 s3_n 0 {vdd*(3 >= coarse ? 0 : 1)}
xs3 s3_n vss vss vdd vdd s3 sky130_fd_sc_hd__inv_1
vt3 t3_n 0 {vdd*(3 < coarse || 3 == coarse+1 ? 0 : 1)}
xt3 t3_n vss vss vdd vdd t3 sky130_fd_sc_hd__inv_1
vs4 s4_n 0 {vdd*(4 >= coarse ? 0 : 1)}
xs4 s4_n vss vss vdd vdd s4 sky130_fd_sc_hd__inv_1
vt4 t4_n 0 {vdd*(4 < coarse || 4 == coarse+1 ? 0 : 1)}
xt4 t4_n vss vss vdd vdd t4 sky130_fd_sc_hd__inv_1
vs5 s5_n 0 {vdd*(5 >= coarse ? 0 : 1)}
xs5 s5_n vss vss vdd vdd s5 sky130_fd_sc_hd__inv_1
vt5 t5_n 0 {vdd*(5 < coarse || 5 == coarse+1 ? 0 : 1)}
xt5 t5_n vss vss vdd vdd t5 sky130_fd_sc_hd__inv_1
vs6 s6_n 0 {vdd*(6 >= coarse ? 0 : 1)}
xs6 s6_n vss vss vdd vdd s6 sky130_fd_sc_hd__inv_1
vt6 t6_n 0 {vdd*(6 < coarse || 6 == coarse+1 ? 0 : 1)}
xt6 t6_n vss vss vdd vdd t6 sky130_fd_sc_hd__inv_1
vs7 s7_n 0 {vdd*(7 >= coarse ? 0 : 1)}
xs7 s7_n vss vss vdd vdd s7 sky130_fd_sc_hd__inv_1
vt7 t7_n 0 {vdd*(7 < coarse || 7 == coarse+1 ? 0 : 1)}
xt7 t7_n vss vss vdd vdd t7 sky130_fd_sc_hd__inv_1
vs8 s8_n 0 {vdd*(8 >= coarse ? 0 : 1)}
xs8 s8_n vss vss vdd vdd s8 sky130_fd_sc_hd__inv_1
vt8 t8_n 0 {vdd*(8 < coarse || 8 == coarse+1 ? 0 : 1)}
xt8 t8_n vss vss vdd vdd t8 sky130_fd_sc_hd__inv_1
vs9 s9_n 0 {vdd*(9 >= coarse ? 0 : 1)}
xs9 s9_n vss vss vdd vdd s9 sky130_fd_sc_hd__inv_1
vt9 t9_n 0 {vdd*(9 < coarse || 9 == coarse+1 ? 0 : 1)}
xt9 t9_n vss vss vdd vdd t9 sky130_fd_sc_hd__inv_1
vs10 s10_n 0 {vdd*(10 >= coarse ? 0 : 1)}
xs10 s10_n vss vss vdd vdd s10 sky130_fd_sc_hd__inv_1
vt10 t10_n 0 {vdd*(10 < coarse || 10 == coarse+1 ? 0 : 1)}
xt10 t10_n vss vss vdd vdd t10 sky130_fd_sc_hd__inv_1
vs11 s11_n 0 {vdd*(11 >= coarse ? 0 : 1)}
xs11 s11_n vss vss vdd vdd s11 sky130_fd_sc_hd__inv_1
vt11 t11_n 0 {vdd*(11 < coarse || 11 == coarse+1 ? 0 : 1)}
xt11 t11_n vss vss vdd vdd t11 sky130_fd_sc_hd__inv_1
vs12 s12_n 0 {vdd*(12 >= coarse ? 0 : 1)}
xs12 s12_n vss vss vdd vdd s12 sky130_fd_sc_hd__inv_1
vt12 t12_n 0 {vdd*(12 < coarse || 12 == coarse+1 ? 0 : 1)}
xt12 t12_n vss vss vdd vdd t12 sky130_fd_sc_hd__inv_1
vs13 s13_n 0 {vdd*(13 >= coarse ? 0 : 1)}
xs13 s13_n vss vss vdd vdd s13 sky130_fd_sc_hd__inv_1
vt13 t13_n 0 {vdd*(13 < coarse || 13 == coarse+1 ? 0 : 1)}
xt13 t13_n vss vss vdd vdd t13 sky130_fd_sc_hd__inv_1
vs14 s14_n 0 {vdd*(14 >= coarse ? 0 : 1)}
xs14 s14_n vss vss vdd vdd s14 sky130_fd_sc_hd__inv_1
vt14 t14_n 0 {vdd*(14 < coarse || 14 == coarse+1 ? 0 : 1)}
xt14 t14_n vss vss vdd vdd t14 sky130_fd_sc_hd__inv_1
vs15 s15_n 0 {vdd*(15 >= coarse ? 0 : 1)}
xs15 s15_n vss vss vdd vdd s15 sky130_fd_sc_hd__inv_1
vt15 t15_n 0 {vdd*(15 < coarse || 15 == coarse+1 ? 0 : 1)}
xt15 t15_n vss vss vdd vdd t15 sky130_fd_sc_hd__inv_1
vf0 f0_n 0 {vdd*(0 < fine-16*floor(fine/16) ? 0 : 1)}
xf0 f0_n vss vss vdd vdd f0 sky130_fd_sc_hd__inv_1
vf1 f1_n 0 {vdd*(1 < fine-16*floor(fine/16) ? 0 : 1)}
xf1 f1_n vss vss vdd vdd f1 sky130_fd_sc_hd__inv_1
vf2 f2_n 0 {vdd*(2 < fine-16*floor(fine/16) ? 0 : 1)}
xf2 f2_n vss vss vdd vdd f2 sky130_fd_sc_hd__inv_1
vf3 f3_n 0 {vdd*(3 < fine-16*floor(fine/16) ? 0 : 1)}
xf3 f3_n vss vss vdd vdd f3 sky130_fd_sc_hd__inv_1
vf4 f4_n 0 {vdd*(4 < fine-16*floor(fine/16) ? 0 : 1)}
xf4 f4_n vss vss vdd vdd f4 sky130_fd_sc_hd__inv_1
vf5 f5_n 0 {vdd*(5 < fine-16*floor(fine/16) ? 0 : 1)}
xf5 f5_n vss vss vdd vdd f5 sky130_fd_sc_hd__inv_1
vf6 f6_n 0 {vdd*(6 < fine-16*floor(fine/16) ? 0 : 1)}
xf6 f6_n vss vss vdd vdd f6 sky130_fd_sc_hd__inv_1
vf7 f7_n 0 {vdd*(7 < fine-16*floor(fine/16) ? 0 : 1)}
xf7 f7_n vss vss vdd vdd f7 sky130_fd_sc_hd__inv_1
vf8 f8_n 0 {vdd*(8 < fine-16*floor(fine/16) ? 0 : 1)}
xf8 f8_n vss vss vdd vdd f8 sky130_fd_sc_hd__inv_1
vf9 f9_n 0 {vdd*(9 < fine-16*floor(fine/16) ? 0 : 1)}
xf9 f9_n vss vss vdd vdd f9 sky130_fd_sc_hd__inv_1
vf10 f10_n 0 {vdd*(10 < fine-16*floor(fine/16) ? 0 : 1)}
xf10 f10_n vss vss vdd vdd f10 sky130_fd_sc_hd__inv_1
vf11 f11_n 0 {vdd*(11 < fine-16*floor(fine/16) ? 0 : 1)}
xf11 f11_n vss vss vdd vdd f11 sky130_fd_sc_hd__inv_1
vf12 f12_n 0 {vdd*(12 < fine-16*floor(fine/16) ? 0 : 1)}
xf12 f12_n vss vss vdd vdd f12 sky130_fd_sc_hd__inv_1
vf13 f13_n 0 {vdd*(13 < fine-16*floor(fine/16) ? 0 : 1)}
xf13 f13_n vss vss vdd vdd f13 sky130_fd_sc_hd__inv_1
vf14 f14_n 0 {vdd*(14 < fine-16*floor(fine/16) ? 0 : 1)}
xf14 f14_n vss vss vdd vdd f14 sky130_fd_sc_hd__inv_1
vf15 f15_n 0 {vdd*(0 < floor(fine/16) ? 0 : 1)}
xf15 f15_n vss vss vdd vdd f15 sky130_fd_sc_hd__inv_1
vf16 f16_n 0 {vdd*(1 < floor(fine/16) ? 0 : 1)}
xf16 f16_n vss vss vdd vdd f16 sky130_fd_sc_hd__inv_1
vf17 f17_n 0 {vdd*(2 < floor(fine/16) ? 0 : 1)}
xf17 f17_n vss vss vdd vdd f17 sky130_fd_sc_hd__inv_1
vf18 f18_n 0 {vdd*(3 < floor(fine/16) ? 0 : 1)}
xf18 f18_n vss vss vdd vdd f18 sky130_fd_sc_hd__inv_1
vf19 f19_n 0 {vdd*(4 < floor(fine/16) ? 0 : 1)}
xf19 f19_n vss vss vdd vdd f19 sky130_fd_sc_hd__inv_1
vf20 f20_n 0 {vdd*(5 < floor(fine/16) ? 0 : 1)}
xf20 f20_n vss vss vdd vdd f20 sky130_fd_sc_hd__inv_1
vf21 f21_n 0 {vdd*(6 < floor(fine/16) ? 0 : 1)}
xf21 f21_n vss vss vdd vdd f21 sky130_fd_sc_hd__inv_1
vf22 f22_n 0 {vdd*(7 < floor(fine/16) ? 0 : 1)}
xf22 f22_n vss vss vdd vdd f22 sky130_fd_sc_hd__inv_1
vf23 f23_n 0 {vdd*(8 < floor(fine/16) ? 0 : 1)}
xf23 f23_n vss vss vdd vdd f23 sky130_fd_sc_hd__inv_1
vf24 f24_n 0 {vdd*(9 < floor(fine/16) ? 0 : 1)}
xf24 f24_n vss vss vdd vdd f24 sky130_fd_sc_hd__inv_1
vf25 f25_n 0 {vdd*(10 < floor(fine/16) ? 0 : 1)}
xf25 f25_n vss vss vdd vdd f25 sky130_fd_sc_hd__inv_1
vf26 f26_n 0 {vdd*(11 < floor(fine/16) ? 0 : 1)}
xf26 f26_n vss vss vdd vdd f26 sky130_fd_sc_hd__inv_1
vf27 f27_n 0 {vdd*(12 < floor(fine/16) ? 0 : 1)}
xf27 f27_n vss vss vdd vdd f27 sky130_fd_sc_hd__inv_1
vf28 f28_n 0 {vdd*(13 < floor(fine/16) ? 0 : 1)}
xf28 f28_n vss vss vdd vdd f28 sky130_fd_sc_hd__inv_1
vf29 f29_n 0 {vdd*(14 < floor(fine/16) ? 0 : 1)}
xf29 f29_n vss vss vdd vdd f29 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option interp=0
let th = vsupply/2
let vsup = vsupply

* Sweep the open ring at fine 255 over coarse 0 to 2, at (0, 0), and at fine 128 for the choice of code
* The heaviest fine load at the shortest line is where osc is closest to losing its swing, and
* coarse 3 and 4 have longer half periods than coarse 2 with the same load.
compose codes values 0 255 1 255 2 255 0 0 0 128 1 128 2 128
let low_max = 0
let high_min = vsup
let best_err = 1
let best_c = 0
let best_f = 0
let best_period = 0
alterparam inject = 0
let nc = 0
while nc lt length(codes)/2
  let c = codes[2*nc]
  let fcode = codes[2*nc+1]
  alterparam coarse = $&c
  alterparam fine = $&fcode
  reset
  let tend = 3.5e-9 + 6*(1.5e-9 + 0.7e-9*c)
  tran 5p $&tend 0 10p
  meas tran t_first when v(osc)=th rise=2 td=3.5n
  meas tran t_last when v(osc)=th rise=5 td=3.5n
  let per = (t_last - t_first)/3
  meas tran v_low min v(osc) from=$&t_first to=$&t_last
  meas tran v_high max v(osc) from=$&t_first to=$&t_last
  let mhz = 1e-6/per
  echo "window: open ring at ($&c, $&fcode), $&mhz MHz, osc from $&v_low V to $&v_high V"
  if v_low gt low_max
    let low_max = v_low
  end
  if v_high lt high_min
    let high_min = v_high
  end
  if abs(per - 1.25e-9) lt best_err
    let best_err = abs(per - 1.25e-9)
    let best_c = c
    let best_f = fcode
    let best_period = per
  end
  destroy all
  let nc = nc + 1
end
let low_pct = 100*low_max/vsup
let high_pct = 100*high_min/vsup
echo osc_low_max_pct = $&low_pct
echo osc_high_min_pct = $&high_pct

* Find the ring's own eighth edge after a single reference edge at the code nearest 800 MHz
alterparam coarse = $&best_c
alterparam fine = $&best_f
alterparam inject = 1
alterparam tref = 100e-9
alterparam thigh = 4e-9
alterparam miss = 0
reset
echo "window: code ($&best_c, $&best_f), ring alone after one reference edge"
let tend = 3e-9 + 9.5*best_period
tran 5p $&tend 0 10p
meas tran t_ref1 when v(ref_buf)=th rise=1
meas tran t_own when v(tap)=th fall=8 td=$&t_ref1
let own_s = t_own - t_ref1
let own_ps = own_s*1e12
set own_delay = "$&own_s"
echo "window: own eighth edge $&own_ps ps after the reference"
destroy all

* Run the ring 100 ps early and 100 ps late against the reference
compose offsets values -100e-12 100e-12
let frames = 4
let no = 0
while no lt 2
  let offset = offsets[no]
  let period = $own_delay - offset
  alterparam tref = $&period
  let high = period/2 - 300e-12
  alterparam thigh = $&high
  reset
  if offset lt 0
    set case = "early"
  else
    set case = "late"
  end
  let tend = 3e-9 + (frames + 0.5)*period
  echo "window: ring $case, reference period $&period"
  tran 5p $&tend 0 10p

  * Check every frame
  let k = 1
  let dmin = 1
  let dmax = -1
  let inj_count = 0
  let gmax = 0
  let mmin = 1
  let pmax = 0
  while k lt frames
    meas tran t_a when v(ref_buf)=th rise=$&k
    let k1 = k + 1
    meas tran t_b when v(ref_buf)=th rise=$&k1
    meas tran t_inj when v(osc)=th rise=1 td=$&t_a
    meas tran t_own8 when v(tap)=th fall=8 td=$&t_inj
    meas tran t_up8 when v(tap)=th rise=8 td=$&t_inj
    meas tran t_gate when v(gate)=th fall=1 td=$&t_up8
    meas tran t_osc9 when v(osc)=th rise=9 td=$&t_a
    meas tran t_refdown when v(ref_buf)=th fall=1 td=$&t_b
    meas tran inj_before find v(injected) at=$&t_b
    meas tran inj_after find v(injected) at=$&t_refdown
    meas tran t_refb when v(xmux.ref_b)=th fall=1 td=$&t_b
    meas tran t_ring4 when v(ring)=th fall=4 td=$&t_inj
    meas tran t_osc4 when v(osc)=th rise=1 td=$&t_ring4
    meas tran t_tap4 when v(tap)=th fall=4 td=$&t_inj
    let tap_skew_ps = (t_ring4 - t_tap4)*1e12
    let path_ps = (t_osc9 - t_refb - (t_osc4 - t_ring4))*1e12
    let delay = t_osc9 - t_b
    let own = (t_own8 - t_b)*1e12
    let gate_ps = (t_gate - t_up8)*1e12
    let margin_ps = (t_own8 - t_gate)*1e12
    let flag = (inj_after gt th) and (inj_before lt th)
    let delay_ps = delay*1e12
    echo "window: frame $&k own edge $&own ps, osc $&delay_ps ps after ref, tap to gate $&gate_ps ps, margin $&margin_ps ps, injected $&flag"
    echo "window: frame $&k ref_b to osc minus ring to osc $&path_ps ps, ring minus tap $&tap_skew_ps ps"
    if delay lt dmin
      let dmin = delay
    end
    if delay gt dmax
      let dmax = delay
    end
    if gate_ps gt gmax
      let gmax = gate_ps
    end
    if margin_ps lt mmin*1e12
      let mmin = margin_ps*1e-12
    end
    let inj_count = inj_count + flag
    if abs(path_ps) gt abs(pmax)
      let pmax = path_ps
    end
    let k = k + 1
  end

  * Shortest osc pulse from the first reference edge on
  meas tran t_start when v(ref_buf)=th rise=1
  let pmin = period
  let n = 1
  let nmax = 8*(frames - 1)
  while n le nmax
    meas tran t_r when v(osc)=th rise=$&n td=$&t_start
    meas tran t_f when v(osc)=th fall=$&n td=$&t_start
    let n1 = n + 1
    meas tran t_r2 when v(osc)=th rise=$&n1 td=$&t_start
    if t_f - t_r lt pmin
      let pmin = t_f - t_r
    end
    if t_r2 - t_f lt pmin
      let pmin = t_r2 - t_f
    end
    let n = n + 1
  end
  let pulse_pct = 100*pmin/(period/8)
  let spread_ps = (dmax - dmin)*1e12
  let margin_ps = mmin*1e12
  let delay_ps = dmax*1e12
  echo {$case}_delay_ps = $&delay_ps
  echo {$case}_delay_spread_ps = $&spread_ps
  echo {$case}_min_pulse_pct = $&pulse_pct
  echo {$case}_injected_frames = $&inj_count
  echo {$case}_gate_delay_ps = $&gmax
  echo {$case}_gate_margin_ps = $&margin_ps
  echo {$case}_osc_path_skew_ps = $&pmax
  echo {$case}_tap_skew_ps = $&tap_skew_ps
  destroy all
  let no = no + 1
end

* Drop the fourth reference edge with the ring 30 ps early
* The window must time out, the ring must run on with no runt, and injected must stay low from then on.
let period = $own_delay + 30e-12
let high = period/2 - 300e-12
let missing_at = 3e-9 + 3*period
alterparam tref = $&period
alterparam thigh = $&high
alterparam tmiss = $&missing_at
alterparam miss = 1
reset
let tend = 3e-9 + 5.6*period
echo "window: fourth reference edge missing, reference period $&period"
tran 5p $&tend 0 10p
meas tran t_third when v(ref_buf)=th rise=3
meas tran t_fifth when v(ref_buf)=th rise=4
meas tran t_inj3 when v(osc)=th rise=1 td=$&t_third
meas tran t_lost when v(tap)=th fall=8 td=$&t_inj3
meas tran t_release when v(gate)=th rise=1 td=$&t_lost
meas tran t_osc_after when v(osc)=th rise=1 td=$&t_lost
let timeout_ps = (t_release - t_lost)*1e12
let timeout_pct = 100*(t_release - t_lost)/(period/8)
let osc_late_ps = (t_osc_after - t_lost)*1e12
echo "window: the lost edge left the tap at $&t_lost, gate rose $&timeout_ps ps later, osc $&osc_late_ps ps later"

* Read injected mid-frame before and after the missing edge
let before = 0
let after = 0
let k = 2
while k le 3
  meas tran t_k when v(ref_buf)=th rise=$&k
  let t_mid = t_k + period/2
  meas tran inj_mid find v(injected) at=$&t_mid
  let before = before + (inj_mid gt th)
  let k = k + 1
end
let t_mid = missing_at + period/2
meas tran inj_mid find v(injected) at=$&t_mid
let after = after + (inj_mid gt th)
let t_mid = t_fifth + period/2
meas tran inj_mid find v(injected) at=$&t_mid
let after = after + (inj_mid gt th)

* Count the ring edges of the frame after the missing one
meas tran t_sixth when v(ref_buf)=th rise=5
let edges = 0
let n = 1
while n le 12
  meas tran t_r when v(osc)=th rise=$&n td=$&t_fifth
  if t_r lt t_sixth
    let edges = edges + 1
  end
  let n = n + 1
end

* Shortest osc pulse from the third reference edge on
let pmin = period
let n = 1
while n le 20
  meas tran t_r when v(osc)=th rise=$&n td=$&t_third
  meas tran t_f when v(osc)=th fall=$&n td=$&t_third
  let n1 = n + 1
  meas tran t_r2 when v(osc)=th rise=$&n1 td=$&t_third
  if t_f - t_r lt pmin
    let pmin = t_f - t_r
  end
  if t_r2 - t_f lt pmin
    let pmin = t_r2 - t_f
  end
  let n = n + 1
end
let missing_pulse_pct = 100*pmin/(period/8)
echo timeout_ps = $&timeout_ps
echo timeout_pct = $&timeout_pct
echo missing_min_pulse_pct = $&missing_pulse_pct
echo injected_before_miss = $&before
echo injected_after_miss = $&after
echo ring_edges_after_miss = $&edges
.endc
.end

* Injection window testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param coarse=0
.param fine=232
.param tref=100n
.param tref1=3n
.param thigh=4n
.include ../analog/coarse_line.sp
.include ../analog/fine_stage.sp
.include ../analog/dcdl.sp
.include ../analog/inj_mux.sp
.include ../analog/ringbuf.sp
.include ../analog/div8.sp
.csparam vsupply={vdd}
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* Open ring with its divider
xline osc ring tap gate s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 vdd vss dcdl
xmux ring tap ref sel run osc gate injected vdd vss inj_mux
xbuf osc clk vdd vss ringbuf
xdiv clk rst_n inj_en run_req sel run ld div_clk q0 q1 q2 q3 vdd vss div8

* Ring clock load, estimated as 11 fF of the outbuf input
cload_clk clk vss 11f
ccw_clk clk vss {40*0.2f*sw_fox_cap}  $ 40 um of metal 2 to outbuf

* st_retime clock on osc, estimated as 2 fF of its input inverter
cload_osc osc vss 2f  $ st_retime clock input
ccw_osc osc vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1 to st_retime

* Tap load, estimated as the detector input
cload_tap tap vss 4f
ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to the detector

* Divider and flag loads, copies of the next inputs
xlld ld vdd vss vss vdd vdd lld sky130_fd_sc_hd__nand2_1
xldiv div_clk vss vss vdd vdd ldiv sky130_fd_sc_hd__inv_2
xlq0 q0 vss vss vdd vdd lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 vss vss vdd vdd lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 vss vss vdd vdd lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 vss vss vdd vdd lq3 sky130_fd_sc_hd__inv_1
xlinj injected vss vss vdd vdd linj sky130_fd_sc_hd__inv_1

* Reference through 100 ohm, first edge at tref1
vref ref_src 0 pulse(0 {vdd} {tref1} 300p 300p {thigh} {tref})
rref ref_src ref 100

* Reset, then start the ring while ref is low
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vreq req_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
vinj inj_src 0 0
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
* Pick the lock codes of the corner from its supply
if vsupply lt 1.75
  compose codes values 0 73 0 120
else
  if vsupply gt 1.85
    compose codes values 2 123
  else
    compose codes values 0 232 0 73
  end
end
compose offsets values -100e-12 100e-12
let frames = 5
let th = 0.9
let nc = 0
while nc lt length(codes)/2
  let c = codes[2*nc]
  let fcode = codes[2*nc+1]
  alterparam coarse = $&c
  alterparam fine = $&fcode
  alterparam tref = 100e-9
  alterparam thigh = 4e-9
  reset

  * Find the ring's own eighth edge after a single reference edge
  echo "window: code ($&c, $&fcode), ring alone after one reference edge"
  tran 5p 18n 0 10p
  meas tran t_ref1 when v(ref)=0.9 rise=1
  meas tran t_own when v(tap)=0.9 fall=8 td=$&t_ref1
  let own_s = t_own - t_ref1
  let own_ps = own_s*1e12
  set own_delay = "$&own_s"
  echo "window: own eighth edge $&own_ps ps after the reference"
  destroy all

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
    echo "window: code ($&c, $&fcode), ring $case, reference period $&period"
    tran 5p $&tend 0 10p

    * Check every frame
    let k = 1
    let dmin = 1
    let dmax = -1
    let inj_count = 0
    let gmax = 0
    let mmin = 1
    let omin = 1
    let omax = -1
    while k lt frames
      meas tran t_a when v(ref)=0.9 rise=$&k
      let k1 = k + 1
      meas tran t_b when v(ref)=0.9 rise=$&k1
      meas tran t_inj when v(osc)=0.9 rise=1 td=$&t_a
      meas tran t_own8 when v(tap)=0.9 fall=8 td=$&t_inj
      meas tran t_up8 when v(tap)=0.9 rise=8 td=$&t_inj
      meas tran t_gate when v(gate)=0.9 fall=1 td=$&t_up8
      meas tran t_osc9 when v(osc)=0.9 rise=9 td=$&t_a
      meas tran t_refdown when v(ref)=0.9 fall=1 td=$&t_b
      let t_before = t_b
      meas tran inj_before find v(injected) at=$&t_before
      meas tran inj_after find v(injected) at=$&t_refdown
      let delay = t_osc9 - t_b
      let own = (t_own8 - t_b)*1e12
      let gate_ps = (t_gate - t_up8)*1e12
      let margin_ps = (t_own8 - t_gate)*1e12
      let flag = (inj_after gt th) and (inj_before lt th)
      let delay_ps = delay*1e12
      echo "window: frame $&k own edge $&own ps, osc $&delay_ps ps after ref, tap to gate $&gate_ps ps, margin $&margin_ps ps, injected $&flag"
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
      if own lt omin*1e12
        let omin = own*1e-12
      end
      if own gt omax*1e12
        let omax = own*1e-12
      end
      let k = k + 1
    end

    * Shortest osc pulse from the first reference edge on
    meas tran t_start when v(ref)=0.9 rise=1
    let pmin = period
    let n = 1
    let nmax = 8*(frames - 1)
    while n le nmax
      meas tran t_r when v(osc)=0.9 rise=$&n td=$&t_start
      meas tran t_f when v(osc)=0.9 fall=$&n td=$&t_start
      let n1 = n + 1
      meas tran t_r2 when v(osc)=0.9 rise=$&n1 td=$&t_start
      if t_f - t_r lt pmin
        let pmin = t_f - t_r
      end
      if t_r2 - t_f lt pmin
        let pmin = t_r2 - t_f
      end
      let n = n + 1
    end
    let pulse_pct = 100*pmin/(period/8)
    let delay_ps = dmax*1e12
    let spread_ps = (dmax - dmin)*1e12
    let margin_ps = mmin*1e12
    let half_ps = period/16*1e12
    let own_min_ps = omin*1e12
    let own_max_ps = omax*1e12
    set name = c$&c
    set name = {$name}_f$&fcode
    set name = {$name}_$case
    echo {$name}_own_min_ps = $&own_min_ps
    echo {$name}_own_max_ps = $&own_max_ps
    echo {$name}_delay_ps = $&delay_ps
    echo {$name}_delay_spread_ps = $&spread_ps
    echo {$name}_min_pulse_pct = $&pulse_pct
    echo {$name}_injected_frames = $&inj_count
    echo {$name}_gate_delay_ps = $&gmax
    echo {$name}_gate_margin_ps = $&margin_ps
    echo {$name}_half_period_ps = $&half_ps
    destroy all
    let no = no + 1
  end
  let nc = nc + 1
end
.endc
.end

* div8 testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param period=1.25n
.param t0=0.2n
.include ../analog/div8.sp
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* Ring clock from kit gates
* It stops low as soon as run falls and restarts with a whole pulse, as the ring does.
vclk clk_src 0 pulse(0 {vdd} {t0} 40p 40p {period/2-40p} {period})
xclkinv clk_src vss vss vdd vdd clk_src_b sky130_fd_sc_hd__inv_1
xclkon clk_src_b run vss vss vdd vdd clk_on sky130_fd_sc_hd__dfxtp_1
xclk1 clk_src run clk_on vss vss vdd vdd clk_mid sky130_fd_sc_hd__nand3_2
xclk2 clk_mid vss vss vdd vdd clk sky130_fd_sc_hd__inv_4

* Control inputs, inverted by their kit drivers
* Reset falls in the high phase of cycle 16 and rises late in cycle 18.
vrst rst_src 0 pwl(0 0 {t0+16.3*period} 0 {t0+16.3*period+50p} {vdd}
+ {t0+18.9*period} {vdd} {t0+18.9*period+50p} 0)
vinj inj_src 0 pwl(0 {vdd} {t0+17*period} {vdd} {t0+17*period+50p} 0)
vreq req_src 0 pwl(0 0 {t0+44.35*period} 0 {t0+44.35*period+50p} {vdd})
xrst rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1
xinj inj_src vss vss vdd vdd inj_en sky130_fd_sc_hd__inv_1
xreq req_src vss vss vdd vdd run_req sky130_fd_sc_hd__inv_1

xdut clk rst_n inj_en run_req sel run ld div_clk q0 q1 q2 q3 vdd vss div8

* Load each output with a copy of the next input
xlsel sel vss vss vdd vdd lsel sky130_fd_sc_hd__inv_2
xlld ld vdd vss vss vdd vdd lld sky130_fd_sc_hd__nand2_1
xldiv div_clk vss vss vdd vdd ldiv sky130_fd_sc_hd__inv_2
xlq0 q0 vss vss vdd vdd lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 vss vss vdd vdd lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 vss vss vdd vdd lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 vss vss vdd vdd lq3 sky130_fd_sc_hd__inv_1

* Start from an illegal Johnson state (q = 0100)
.ic v(xdut.o0)=1.8 v(xdut.o1)=1.8 v(xdut.o2)=1.8 v(xdut.o3)=0

.control
set num_threads=1
* count plus one of each Johnson state q0q1q2q3, zero for illegal states
compose lut values 1 8 0 7 0 0 0 6 2 0 0 0 3 0 4 5
compose freqs values 450 800 1500 2000 2500 2750 3000 3250 3500 4000
set fmax = 0
set failed = 0
set fmax_restart = 0
set failed_restart = 0
let nf = 0
while nf lt length(freqs)
  let fmhz = freqs[nf]
  let per = 1e-6 / fmhz
  let tstep = per / 50
  let t0 = 0.2e-9
  echo "div8: running at $&fmhz MHz"
  alterparam period = $&per
  reset
  let tend = t0 + 49*per
  tran $&tstep $&tend 0 $&tstep

  * Timing at the nominal ring frequency
  if fmhz eq 800
    let trel = t0 + 18.9*per
    meas tran t_ld_rise when v(ld)=0.9 rise=1 td=$&trel
    meas tran t_ld_fall when v(ld)=0.9 fall=1 td=$&trel
    let tsearch = t_ld_rise - 0.5*per
    meas tran t_ld_clk when v(clk)=0.9 rise=1 td=$&tsearch
    meas tran t_sel_rise when v(sel)=0.9 rise=1 td=$&trel
    let tsearch = t_sel_rise - 0.5*per
    meas tran t_clk_fall when v(clk)=0.9 fall=1 td=$&tsearch
    meas tran t_sel_fall when v(sel)=0.9 fall=1 td=$&t_sel_rise
    meas tran t_clk_rise when v(clk)=0.9 rise=1 td=$&t_sel_rise
    meas tran t_clk_next when v(clk)=0.9 fall=1 td=$&t_clk_rise
    meas tran t_div1 when v(div_clk)=0.9 rise=1 td=$&trel
    meas tran t_div2 when v(div_clk)=0.9 rise=2 td=$&trel
    let treq = t0 + 44.35*per
    meas tran t_run_fall when v(run)=0.9 fall=1 td=$&treq
    let tsearch = t_run_fall - 0.5*per
    meas tran t_run_clk when v(clk)=0.9 fall=1 td=$&tsearch
    let tquiet = t_run_fall + 0.6*per
    meas tran clk_after max v(clk) from=$&tquiet to=$&tend
    let ld_width_ps = (t_ld_fall - t_ld_rise)*1e12
    let ld_delay_ps = (t_ld_rise - t_ld_clk)*1e12
    let sel_delay_ps = (t_sel_rise - t_clk_fall)*1e12
    let sel_fall_ps = (t_sel_fall - t_clk_rise)*1e12
    let sel_early_ps = (t_clk_next - t_sel_fall)*1e12
    let div_ratio = (t_div2 - t_div1)/per
    let run_stop_ps = (t_run_fall - t_run_clk)*1e12
    let run_margin_ps = 0.5*per*1e12 - run_stop_ps
    let ring_stopped = clk_after lt 0.9
    set ld_width_ps = "$&ld_width_ps"
    set ld_delay_ps = "$&ld_delay_ps"
    set sel_delay_ps = "$&sel_delay_ps"
    set sel_fall_ps = "$&sel_fall_ps"
    set sel_early_ps = "$&sel_early_ps"
    set div_ratio = "$&div_ratio"
    set run_stop_ps = "$&run_stop_ps"
    set run_margin_ps = "$&run_margin_ps"
    set ring_stopped = "$&ring_stopped"
  end

  * Sample the state, ld and sel late in every cycle
  linearize v(xdut.o0) v(xdut.o1) v(xdut.o2) v(xdut.o3) v(ld) v(sel) v(run) v(clk)
  let th = 0.9
  let k = 0
  let first_legal = -1
  let kr = -1
  let ok = 1
  let ldsel_ok = 1
  while k lt 44
    let ts = t0 + (k + 0.9)*per
    let i = floor(ts/tstep + 0.5)
    let code = 8*(v(xdut.o0)[i] lt th) + 4*(v(xdut.o1)[i] gt th) + 2*(v(xdut.o2)[i] lt th) + (v(xdut.o3)[i] gt th)
    let c = lut[code] - 1
    let ldh = v(ld)[i] gt th
    let selh = v(sel)[i] gt th
    let ih = floor((t0 + (k + 0.25)*per)/tstep + 0.5)
    let selhigh = v(sel)[ih] gt th
    * free-running cycles: legal from some cycle on, and in order
    if k lt 16
      if c lt 0
        let first_legal = -1
      else
        if first_legal lt 0
          let first_legal = k
        else
          if c ne prev + 1 - 8*floor((prev + 1)/8)
            let first_legal = k
          end
        end
      end
      if selh
        let ldsel_ok = 0
      end
    end
    * reset: count 7, window requested, run low
    if k eq 17
      if c ne 7
        let ok = 0
      end
      if selh eq 0
        let ldsel_ok = 0
      end
      if v(run)[i] gt th
        let ldsel_ok = 0
      end
    end
    * counting from the first edge after reset, which comes later at a fast clock
    if k ge 20
      if kr lt 0
        if c eq 0
          let kr = k
        end
      end
    end
    if kr ge 0
      if c ne k - kr - 8*floor((k - kr)/8)
        let ok = 0
      end
      if ldh ne (c eq 4)
        let ldsel_ok = 0
      end
      * sel in the second half of count 6 only
      if selh ne (c eq 6)
        let ldsel_ok = 0
      end
      if selhigh
        let ldsel_ok = 0
      end
    end
    let prev = c
    let k = k + 1
  end
  if first_legal lt 0
    let ok = 0
  end
  if kr lt 20
    let ok = 0
  end
  if kr gt 22
    let ok = 0
  end
  if fmhz eq 800
    if kr ne 20
      let ok = 0
    end
  end
  if first_legal gt 8
    let ok = 0
  end
  if fmhz eq 800
    set count_ok = "$&ok"
    set selfcorr_cycles = "$&first_legal"
    set ld_sel_ok = "$&ldsel_ok"
  end
  * free-running count for the frequency limit
  let run_ok = (first_legal ge 0) and (first_legal le 8)
  echo "div8: $&fmhz MHz free-running count $&run_ok from cycle $&first_legal, reset and restart $&ok, ld and sel $&ldsel_ok"
  if run_ok
    if $failed eq 0
      set fmax = "$&fmhz"
    end
  else
    set failed = 1
  end
  if ok
    if $failed_restart eq 0
      set fmax_restart = "$&fmhz"
    end
  else
    set failed_restart = 1
  end
  destroy all
  let nf = nf + 1
end
echo "count_ok = $count_ok"
echo "selfcorr_cycles = $selfcorr_cycles"
echo "ld_sel_ok = $ld_sel_ok"
echo "f_max_ok_mhz = $fmax"
echo "f_max_restart_mhz = $fmax_restart"
echo "ld_width_ps = $ld_width_ps"
echo "ld_delay_ps = $ld_delay_ps"
echo "sel_delay_ps = $sel_delay_ps"
echo "sel_fall_ps = $sel_fall_ps"
echo "sel_early_ps = $sel_early_ps"
echo "div_ratio = $div_ratio"
echo "run_stop_ps = $run_stop_ps"
echo "run_margin_ps = $run_margin_ps"
echo "ring_stopped = $ring_stopped"
.endc
.end

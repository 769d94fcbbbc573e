* div8 delay from the ring clock to div_clk and q
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd={vdd}
.param period={period}n
.temp {temp}
.include {root}/analog/div8.sp
.option method=trap

vdd vdd 0 {{vdd}}
vss vss 0 0

* Ring clock through kit gates, running from the start
vclk clk_src 0 pulse(0 {{vdd}} 0.2n 40p 40p {{period/2-40p}} {{period}})
xclk1 clk_src vss vss vdd vdd clk_mid sky130_fd_sc_hd__inv_1
xclk2 clk_mid vss vss vdd vdd clk sky130_fd_sc_hd__inv_4

* Reset released after four cycles, the run requested and injection off
vrst rst_src 0 pwl(0 {{vdd}} {{0.2n+4.3*period}} {{vdd}} {{0.2n+4.3*period+50p}} 0)
xrst rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1
xinj vdd vss vss vdd vdd inj_en sky130_fd_sc_hd__inv_1
xreq vss vss vss vdd vdd run_req sky130_fd_sc_hd__inv_1

xdut clk rst_n inj_en run_req sel run ld div_clk q0 q1 q2 q3 vdd vss div8

* Load each output with a copy of the next input
xldiv div_clk vss vss vdd vdd ldiv sky130_fd_sc_hd__inv_2
xlq0 q0 vss vss vdd vdd lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 vss vss vdd vdd lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 vss vss vdd vdd lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 vss vss vdd vdd lq3 sky130_fd_sc_hd__inv_1
xlsel sel vss vss vdd vdd lsel sky130_fd_sc_hd__inv_2
xlld ld vdd vss vss vdd vdd lld sky130_fd_sc_hd__nand2_1

.control
set num_threads=1
let per = {period}e-9
tran 5p {stop}n
let th = {vdd}/2

* Delay of each q and div_clk edge after the rising clock edge before it, over two frames
let dmin = 1
let dmax = 0
let divmin = 1
let divmax = 0
let k = 16
while k lt 32
  let tk = 0.2e-9 + k*per
  meas tran t_clk when v(clk)=$&th rise=1 td=$&tk
  let tq = t_clk + 0.5*per
  foreach node q0 q1 q2 q3
    meas tran t_q when v($node)=$&th cross=1 td=$&t_clk
    if t_q lt tq
      let d = t_q - t_clk
      if d lt dmin
        let dmin = d
      end
      if d gt dmax
        let dmax = d
      end
    end
  end
  meas tran t_div when v(div_clk)=$&th rise=1 td=$&t_clk
  if t_div lt tq
    let d = t_div - t_clk
    if d lt divmin
      let divmin = d
    end
    if d gt divmax
      let divmax = d
    end
  end
  let k = k + 1
end
echo "div8_q_min_s = $&dmin"
echo "div8_q_max_s = $&dmax"
echo "div8_div_min_s = $&divmin"
echo "div8_div_max_s = $&divmax"
.endc
.end

* aramdll logic through d_cosim

* The vvp path is relative, so run from the top of the tree after
* `make -f rtl/rtl.mk rtl`.

* Reference, reset and standby
vref ref_in 0 pulse(0 1.8 0 100p 100p 4.9n 10n)
vrst rst_in 0 pwl(0 0 25n 0 25.1n 1.8)
vstby stby_in 0 dc 0

* Register port: COARSE = 5 at 50 ns, FINE = 100 at 60 ns, CTRL = run, manual, F = 2
* at 70 ns, then the address rests on STATUS
vwe we_in 0 pwl(0 0 45n 0 45.1n 1.8 75n 1.8 75.1n 0)
vaddr0 addr0_in 0 pwl(0 0 55n 0 55.1n 1.8 65n 1.8 65.1n 0 75n 0 75.1n 1.8)
vaddr1 addr1_in 0 pwl(0 0 45n 0 45.1n 1.8 65n 1.8 65.1n 0)
vaddr2 addr2_in 0 dc 0
vaddr3 addr3_in 0 dc 0
vwdata0 wdata0_in 0 pwl(0 0 45n 0 45.1n 1.8 55n 1.8 55.1n 0 65n 0 65.1n 1.8 75n 1.8 75.1n 0)
vwdata1 wdata1_in 0 pwl(0 0 65n 0 65.1n 1.8 75n 1.8 75.1n 0)
vwdata2 wdata2_in 0 pwl(0 0 45n 0 45.1n 1.8 65n 1.8 65.1n 0)
vwdata3 wdata3_in 0 dc 0
vwdata4 wdata4_in 0 pwl(0 0 65n 0 65.1n 1.8 75n 1.8 75.1n 0)
vwdata5 wdata5_in 0 pwl(0 0 55n 0 55.1n 1.8 65n 1.8 65.1n 0)
vwdata6 wdata6_in 0 pwl(0 0 55n 0 55.1n 1.8 65n 1.8 65.1n 0)
vwdata7 wdata7_in 0 dc 0

* Detector: early until 215 ns, then two low and two high decisions in turn
vearly early_in 0 pulse(1.8 0 215n 100p 100p 20n 40n)
vinj injected_in 0 dc 1.8

* Ring at eight times the reference, with div8's Johnson phases and div_clk = not q3
vring ring_in 0 pulse(0 1.8 0 10p 10p 0.615n 1.25n)
vq0 q0_in 0 pulse(0 1.8 1.35n 10p 10p 4.99n 10n)
vq1 q1_in 0 pulse(0 1.8 2.6n 10p 10p 4.99n 10n)
vq2 q2_in 0 pulse(0 1.8 3.85n 10p 10p 4.99n 10n)
vq3 q3_in 0 pulse(0 1.8 5.1n 10p 10p 4.99n 10n)
vdiv div_in 0 pulse(1.8 0 5.1n 10p 10p 4.99n 10n)

* Digitize the inputs
aadc [ref_in rst_in stby_in we_in addr3_in addr2_in addr1_in addr0_in wdata7_in wdata6_in wdata5_in
+ wdata4_in wdata3_in wdata2_in wdata1_in wdata0_in early_in injected_in ring_in div_in q3_in q2_in
+ q1_in q0_in]
+ [ref_clk rst_n stby reg_we a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 early injected ring_clk div_clk
+ q3 q2 q1 q0] adc_in
.model adc_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* Run the logic, inputs then outputs in port order
* Each vector port maps top bit first, so s[15] comes first (d15). The code
* leaves as s, t and f, because the Icarus shim hangs on a port wider than 32 bits.
alogic [ref_clk rst_n stby reg_we a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0 early injected ring_clk div_clk
+ q3 q2 q1 q0]
+ [ r7 r6 r5 r4 r3 r2 r1 r0 core_rst_n run_req inj_en req
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22
+ d21 d20 d19 d18 d17 d16 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44
+ d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 lock lol cal_fail coarse3 coarse2 coarse1 coarse0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ] logic
.model logic d_cosim simulation="ivlng" delay=10p sim_args=["build/rtl/aramdll_logic.vvp"]

* Convert the outputs back to voltages
adac
+ [ r0 r1 r2 r3 r4 r5 r6 r7 core_rst_n run_req inj_en req
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49
+ d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 lock lol cal_fail coarse0 coarse1 coarse2 coarse3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ]
+ [ a_r0 a_r1 a_r2 a_r3 a_r4 a_r5 a_r6 a_r7 a_core_rst_n a_run_req a_inj_en a_req
+ a_d0 a_d1 a_d2 a_d3 a_d4 a_d5 a_d6 a_d7 a_d8 a_d9
+ a_d10 a_d11 a_d12 a_d13 a_d14 a_d15 a_d16 a_d17 a_d18 a_d19 a_d20 a_d21 a_d22 a_d23 a_d24 a_d25
+ a_d26 a_d27 a_d28 a_d29 a_d30 a_d31 a_d32 a_d33 a_d34 a_d35 a_d36 a_d37 a_d38 a_d39 a_d40 a_d41
+ a_d42 a_d43 a_d44 a_d45 a_d46 a_d47 a_d48 a_d49 a_d50 a_d51 a_d52 a_d53 a_d54 a_d55 a_d56 a_d57
+ a_d58 a_d59 a_d60 a_d61 a_lock a_lol a_cal_fail a_coarse0 a_coarse1 a_coarse2 a_coarse3 a_fine0 a_fine1
+ a_fine2 a_fine3 a_fine4 a_fine5 a_fine6 a_fine7 ] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)

.tran 0.05n 440n

.control
set num_threads=1
run

* Decode the ports and the S, T and F bits
let fine_port = 1*(v(a_fine0) gt 0.9) + 2*(v(a_fine1) gt 0.9) + 4*(v(a_fine2) gt 0.9) +
+ 8*(v(a_fine3) gt 0.9) + 16*(v(a_fine4) gt 0.9) + 32*(v(a_fine5) gt 0.9) +
+ 64*(v(a_fine6) gt 0.9) + 128*(v(a_fine7) gt 0.9)
let coarse_port = 1*(v(a_coarse0) gt 0.9) + 2*(v(a_coarse1) gt 0.9) + 4*(v(a_coarse2) gt 0.9) +
+ 8*(v(a_coarse3) gt 0.9)
let rdata_port = 1*(v(a_r0) gt 0.9) + 2*(v(a_r1) gt 0.9) + 4*(v(a_r2) gt 0.9) +
+ 8*(v(a_r3) gt 0.9) + 16*(v(a_r4) gt 0.9) + 32*(v(a_r5) gt 0.9) +
+ 64*(v(a_r6) gt 0.9) + 128*(v(a_r7) gt 0.9)
let fine_code = (v(a_d32) gt 0.9) + (v(a_d33) gt 0.9) + (v(a_d34) gt 0.9) +
+ (v(a_d35) gt 0.9) + (v(a_d36) gt 0.9) + (v(a_d37) gt 0.9) +
+ (v(a_d38) gt 0.9) + (v(a_d39) gt 0.9) + (v(a_d40) gt 0.9) +
+ (v(a_d41) gt 0.9) + (v(a_d42) gt 0.9) + (v(a_d43) gt 0.9) +
+ (v(a_d44) gt 0.9) + (v(a_d45) gt 0.9) + (v(a_d46) gt 0.9) +
+ 16*(v(a_d47) gt 0.9) + 16*(v(a_d48) gt 0.9) + 16*(v(a_d49) gt 0.9) +
+ 16*(v(a_d50) gt 0.9) + 16*(v(a_d51) gt 0.9) + 16*(v(a_d52) gt 0.9) +
+ 16*(v(a_d53) gt 0.9) + 16*(v(a_d54) gt 0.9) + 16*(v(a_d55) gt 0.9) +
+ 16*(v(a_d56) gt 0.9) + 16*(v(a_d57) gt 0.9) + 16*(v(a_d58) gt 0.9) +
+ 16*(v(a_d59) gt 0.9) + 16*(v(a_d60) gt 0.9) + 16*(v(a_d61) gt 0.9)
let coarse_code = (v(a_d0) lt 0.9)*(v(a_d16) gt 0.9) + (v(a_d1) lt 0.9)*(v(a_d17) gt 0.9) + (v(a_d2) lt 0.9)*(v(a_d18) gt 0.9) +
+ (v(a_d3) lt 0.9)*(v(a_d19) gt 0.9) + (v(a_d4) lt 0.9)*(v(a_d20) gt 0.9) + (v(a_d5) lt 0.9)*(v(a_d21) gt 0.9) +
+ (v(a_d6) lt 0.9)*(v(a_d22) gt 0.9) + (v(a_d7) lt 0.9)*(v(a_d23) gt 0.9) + (v(a_d8) lt 0.9)*(v(a_d24) gt 0.9) +
+ (v(a_d9) lt 0.9)*(v(a_d25) gt 0.9) + (v(a_d10) lt 0.9)*(v(a_d26) gt 0.9) + (v(a_d11) lt 0.9)*(v(a_d27) gt 0.9) +
+ (v(a_d12) lt 0.9)*(v(a_d28) gt 0.9) + (v(a_d13) lt 0.9)*(v(a_d29) gt 0.9) + (v(a_d14) lt 0.9)*(v(a_d30) gt 0.9) +
+ (v(a_d15) lt 0.9)*(v(a_d31) gt 0.9)
let past_turn = (v(a_d0) gt 0.9)*(v(a_d16) gt 0.9) + (v(a_d1) gt 0.9)*(v(a_d17) gt 0.9) + (v(a_d2) gt 0.9)*(v(a_d18) gt 0.9) +
+ (v(a_d3) gt 0.9)*(v(a_d19) gt 0.9) + (v(a_d4) gt 0.9)*(v(a_d20) gt 0.9) + (v(a_d5) gt 0.9)*(v(a_d21) gt 0.9) +
+ (v(a_d6) gt 0.9)*(v(a_d22) gt 0.9) + (v(a_d7) gt 0.9)*(v(a_d23) gt 0.9) + (v(a_d8) gt 0.9)*(v(a_d24) gt 0.9) +
+ (v(a_d9) gt 0.9)*(v(a_d25) gt 0.9) + (v(a_d10) gt 0.9)*(v(a_d26) gt 0.9) + (v(a_d11) gt 0.9)*(v(a_d27) gt 0.9) +
+ (v(a_d12) gt 0.9)*(v(a_d28) gt 0.9) + (v(a_d13) gt 0.9)*(v(a_d29) gt 0.9) + (v(a_d14) gt 0.9)*(v(a_d30) gt 0.9) +
+ (v(a_d15) gt 0.9)*(v(a_d31) gt 0.9)
let control = 1*(v(a_core_rst_n) gt 0.9) + 2*(v(a_run_req) gt 0.9) + 4*(v(a_inj_en) gt 0.9) + 8*(v(a_req) gt 0.9)
let flags = 1*(v(a_lock) gt 0.9) + 2*(v(a_lol) gt 0.9) + 4*(v(a_cal_fail) gt 0.9)

* Compare them with the expected start and walk
* Control packs core_rst_n, run_req, inj_en and req as 1, 2, 4 and 8, and flags
* pack lock, lol and cal_fail as 1, 2 and 4. CTRL reads 0x13 until 75 ns, then
* STATUS reads 0x81 in TRACK with lock.
* The ring runs open from 80 ns to load the stored codes, restarts injected at
* 150 ns, decisions count from 180 ns, early falls at 215 ns, the first sign
* change at 220 ns takes back the two steps in flight, and lock sets at the end
* of the first window of six decisions that holds it.
let failures = 0
let times = vector(6)
let times[0] = 75n
let times[1] = 148n
let times[2] = 215n
let times[3] = 225n
let times[4] = 255n
let times[5] = 435n
let want_control = vector(6)
let want_control[0] = 0
let want_control[1] = 15
let want_control[2] = 15
let want_control[3] = 15
let want_control[4] = 15
let want_control[5] = 15
let want_coarse = vector(6)
let want_coarse[0] = 8
let want_coarse[1] = 5
let want_coarse[2] = 5
let want_coarse[3] = 5
let want_coarse[4] = 5
let want_coarse[5] = 5
let want_fine = vector(6)
let want_fine[0] = 128
let want_fine[1] = 100
let want_fine[2] = 104
let want_fine[3] = 102
let want_fine[4] = 102
let want_fine[5] = 102
let want_flags = vector(6)
let want_flags[0] = 0
let want_flags[1] = 0
let want_flags[2] = 0
let want_flags[3] = 0
let want_flags[4] = 1
let want_flags[5] = 1
let want_rdata = vector(6)
let want_rdata[0] = 19
let want_rdata[1] = 64
let want_rdata[2] = 128
let want_rdata[3] = 128
let want_rdata[4] = 129
let want_rdata[5] = 129
let index = 0
while index lt 6
  let at = times[index]
  meas tran got_control find control at=$&at
  meas tran got_coarse find coarse_port at=$&at
  meas tran got_fine find fine_port at=$&at
  meas tran got_coarse_code find coarse_code at=$&at
  meas tran got_fine_code find fine_code at=$&at
  meas tran got_past_turn find past_turn at=$&at
  meas tran got_flags find flags at=$&at
  meas tran got_rdata find rdata_port at=$&at
  echo "t = $&at  control $&got_control  coarse $&got_coarse  fine $&got_fine  flags $&got_flags  rdata $&got_rdata  from S, T and F: coarse $&got_coarse_code  fine $&got_fine_code  past-turn elements $&got_past_turn"
  if got_control ne want_control[index] or got_coarse ne want_coarse[index] or got_fine ne want_fine[index] or got_coarse_code ne want_coarse[index] or got_fine_code ne want_fine[index] or got_past_turn ne 1 or got_flags ne want_flags[index] or got_rdata ne want_rdata[index]
    let expected_control = want_control[index]
    let expected_coarse = want_coarse[index]
    let expected_fine = want_fine[index]
    let expected_flags = want_flags[index]
    let expected_rdata = want_rdata[index]
    echo "FAIL t = $&at: expected control $&expected_control  coarse $&expected_coarse  fine $&expected_fine  flags $&expected_flags  rdata $&expected_rdata"
    let failures = failures + 1
  end
  let index = index + 1
end

* Fail the run on any mismatch, because a $fatal in the logic stops only vvp
if failures > 0
  echo "smoke: $&failures samples wrong"
  quit 1
end
echo "smoke: all samples as expected"
.endc
.end

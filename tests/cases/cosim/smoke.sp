* aramdll loop logic through d_cosim

* The vvp path is relative, so run from the top of the tree after
* `make -f rtl/rtl.mk rtl`.

* Reference, reset and detector stimulus
vref ref_in 0 pulse(0 1.8 0 100p 100p 4.9n 10n)
vrst rst_in 0 pwl(0 0 25n 0 25.1n 1.8)
vearly early_in 0 pulse(1.8 0 95n 100p 100p 20n 40n)
vinj injected_in 0 dc 1.8

* Digitize the inputs
aadc [ref_in rst_in early_in injected_in] [ref_clk rst_n early injected] adc_in
.model adc_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* Run the logic with preset coarse 5, fine 100 and F = 2
* Each vector port maps top bit first, so s[15] comes first (d15). The code
* leaves as s, t and f, because the Icarus shim hangs on a port wider than 32 bits.
alogic [ref_clk rst_n early injected]
+ [ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d31 d30 d29 d28 d27 d26 d25 d24 d23 d22
+ d21 d20 d19 d18 d17 d16 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48 d47 d46 d45 d44
+ d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 req lock coarse3 coarse2 coarse1 coarse0 fine7
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 ] logic
.model logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/rtl/aramdll_loop.vvp" "+coarse=5" "+fine=100" "+frac=2"]

* Convert the outputs back to voltages
adac
+ [ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25
+ d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49
+ d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 req lock coarse0 coarse1 coarse2 coarse3 fine0
+ fine1 fine2 fine3 fine4 fine5 fine6 fine7 ] [ a_d0 a_d1 a_d2 a_d3 a_d4 a_d5 a_d6 a_d7 a_d8 a_d9
+ a_d10 a_d11 a_d12 a_d13 a_d14 a_d15 a_d16 a_d17 a_d18 a_d19 a_d20 a_d21 a_d22 a_d23 a_d24 a_d25
+ a_d26 a_d27 a_d28 a_d29 a_d30 a_d31 a_d32 a_d33 a_d34 a_d35 a_d36 a_d37 a_d38 a_d39 a_d40 a_d41
+ a_d42 a_d43 a_d44 a_d45 a_d46 a_d47 a_d48 a_d49 a_d50 a_d51 a_d52 a_d53 a_d54 a_d55 a_d56 a_d57
+ a_d58 a_d59 a_d60 a_d61 a_req a_lock a_coarse0 a_coarse1 a_coarse2 a_coarse3 a_fine0 a_fine1
+ a_fine2 a_fine3 a_fine4 a_fine5 a_fine6 a_fine7 ] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)

.tran 0.1n 400n

.control
set num_threads=1
run

* Decode the ports and the S, T and F bits
let fine_port = 1*(v(a_fine0) gt 0.9) + 2*(v(a_fine1) gt 0.9) + 4*(v(a_fine2) gt 0.9) +
+ 8*(v(a_fine3) gt 0.9) + 16*(v(a_fine4) gt 0.9) + 32*(v(a_fine5) gt 0.9) +
+ 64*(v(a_fine6) gt 0.9) + 128*(v(a_fine7) gt 0.9)
let coarse_port = 1*(v(a_coarse0) gt 0.9) + 2*(v(a_coarse1) gt 0.9) + 4*(v(a_coarse2) gt 0.9) +
+ 8*(v(a_coarse3) gt 0.9)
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
let req_port = (v(a_req) gt 0.9)
let lock_port = (v(a_lock) gt 0.9)

* Compare them with the expected walk between reference edges
* Early is high until 95 ns, so fine rises one LSB an edge from 100 to 106,
* and the sign change at 100 ns takes back the two steps in flight.
let failures = 0
meas tran coarse_port_0 find coarse_port at=28n
meas tran fine_port_0 find fine_port at=28n
meas tran coarse_code_0 find coarse_code at=28n
meas tran fine_code_0 find fine_code at=28n
meas tran past_turn_0 find past_turn at=28n
meas tran req_port_0 find req_port at=28n
meas tran lock_port_0 find lock_port at=28n
echo "t = 28n  coarse $&coarse_port_0  fine $&fine_port_0  req $&req_port_0  lock $&lock_port_0  from S, T and F: coarse $&coarse_code_0  fine $&fine_code_0  past-turn elements $&past_turn_0"
if coarse_port_0 ne 8 or fine_port_0 ne 128 or coarse_code_0 ne 8 or fine_code_0 ne 128 or past_turn_0 ne 1 or req_port_0 ne 0 or lock_port_0 ne 0
  echo "FAIL t = 28n: expected coarse 8, fine 128, req 0, lock 0"
  let failures = failures + 1
end
meas tran coarse_port_1 find coarse_port at=35n
meas tran fine_port_1 find fine_port at=35n
meas tran coarse_code_1 find coarse_code at=35n
meas tran fine_code_1 find fine_code at=35n
meas tran past_turn_1 find past_turn at=35n
meas tran req_port_1 find req_port at=35n
meas tran lock_port_1 find lock_port at=35n
echo "t = 35n  coarse $&coarse_port_1  fine $&fine_port_1  req $&req_port_1  lock $&lock_port_1  from S, T and F: coarse $&coarse_code_1  fine $&fine_code_1  past-turn elements $&past_turn_1"
if coarse_port_1 ne 5 or fine_port_1 ne 100 or coarse_code_1 ne 5 or fine_code_1 ne 100 or past_turn_1 ne 1 or req_port_1 ne 1 or lock_port_1 ne 0
  echo "FAIL t = 35n: expected coarse 5, fine 100, req 1, lock 0"
  let failures = failures + 1
end
meas tran coarse_port_2 find coarse_port at=65n
meas tran fine_port_2 find fine_port at=65n
meas tran coarse_code_2 find coarse_code at=65n
meas tran fine_code_2 find fine_code at=65n
meas tran past_turn_2 find past_turn at=65n
meas tran req_port_2 find req_port at=65n
meas tran lock_port_2 find lock_port at=65n
echo "t = 65n  coarse $&coarse_port_2  fine $&fine_port_2  req $&req_port_2  lock $&lock_port_2  from S, T and F: coarse $&coarse_code_2  fine $&fine_code_2  past-turn elements $&past_turn_2"
if coarse_port_2 ne 5 or fine_port_2 ne 103 or coarse_code_2 ne 5 or fine_code_2 ne 103 or past_turn_2 ne 1 or req_port_2 ne 1 or lock_port_2 ne 0
  echo "FAIL t = 65n: expected coarse 5, fine 103, req 1, lock 0"
  let failures = failures + 1
end
meas tran coarse_port_3 find coarse_port at=95n
meas tran fine_port_3 find fine_port at=95n
meas tran coarse_code_3 find coarse_code at=95n
meas tran fine_code_3 find fine_code at=95n
meas tran past_turn_3 find past_turn at=95n
meas tran req_port_3 find req_port at=95n
meas tran lock_port_3 find lock_port at=95n
echo "t = 95n  coarse $&coarse_port_3  fine $&fine_port_3  req $&req_port_3  lock $&lock_port_3  from S, T and F: coarse $&coarse_code_3  fine $&fine_code_3  past-turn elements $&past_turn_3"
if coarse_port_3 ne 5 or fine_port_3 ne 106 or coarse_code_3 ne 5 or fine_code_3 ne 106 or past_turn_3 ne 1 or req_port_3 ne 1 or lock_port_3 ne 0
  echo "FAIL t = 95n: expected coarse 5, fine 106, req 1, lock 0"
  let failures = failures + 1
end
meas tran coarse_port_4 find coarse_port at=105n
meas tran fine_port_4 find fine_port at=105n
meas tran coarse_code_4 find coarse_code at=105n
meas tran fine_code_4 find fine_code at=105n
meas tran past_turn_4 find past_turn at=105n
meas tran req_port_4 find req_port at=105n
meas tran lock_port_4 find lock_port at=105n
echo "t = 105n  coarse $&coarse_port_4  fine $&fine_port_4  req $&req_port_4  lock $&lock_port_4  from S, T and F: coarse $&coarse_code_4  fine $&fine_code_4  past-turn elements $&past_turn_4"
if coarse_port_4 ne 5 or fine_port_4 ne 104 or coarse_code_4 ne 5 or fine_code_4 ne 104 or past_turn_4 ne 1 or req_port_4 ne 1 or lock_port_4 ne 0
  echo "FAIL t = 105n: expected coarse 5, fine 104, req 1, lock 0"
  let failures = failures + 1
end
meas tran coarse_port_5 find coarse_port at=135n
meas tran fine_port_5 find fine_port at=135n
meas tran coarse_code_5 find coarse_code at=135n
meas tran fine_code_5 find fine_code at=135n
meas tran past_turn_5 find past_turn at=135n
meas tran req_port_5 find req_port at=135n
meas tran lock_port_5 find lock_port at=135n
echo "t = 135n  coarse $&coarse_port_5  fine $&fine_port_5  req $&req_port_5  lock $&lock_port_5  from S, T and F: coarse $&coarse_code_5  fine $&fine_code_5  past-turn elements $&past_turn_5"
if coarse_port_5 ne 5 or fine_port_5 ne 104 or coarse_code_5 ne 5 or fine_code_5 ne 104 or past_turn_5 ne 1 or req_port_5 ne 1
  echo "FAIL t = 135n: expected coarse 5, fine 104, req 1"
  let failures = failures + 1
end
meas tran coarse_port_6 find coarse_port at=205n
meas tran fine_port_6 find fine_port at=205n
meas tran coarse_code_6 find coarse_code at=205n
meas tran fine_code_6 find fine_code at=205n
meas tran past_turn_6 find past_turn at=205n
meas tran req_port_6 find req_port at=205n
meas tran lock_port_6 find lock_port at=205n
echo "t = 205n  coarse $&coarse_port_6  fine $&fine_port_6  req $&req_port_6  lock $&lock_port_6  from S, T and F: coarse $&coarse_code_6  fine $&fine_code_6  past-turn elements $&past_turn_6"
if coarse_port_6 ne 5 or fine_port_6 ne 104 or coarse_code_6 ne 5 or fine_code_6 ne 104 or past_turn_6 ne 1 or req_port_6 ne 1 or lock_port_6 ne 1
  echo "FAIL t = 205n: expected coarse 5, fine 104, req 1, lock 1"
  let failures = failures + 1
end
meas tran coarse_port_7 find coarse_port at=395n
meas tran fine_port_7 find fine_port at=395n
meas tran coarse_code_7 find coarse_code at=395n
meas tran fine_code_7 find fine_code at=395n
meas tran past_turn_7 find past_turn at=395n
meas tran req_port_7 find req_port at=395n
meas tran lock_port_7 find lock_port at=395n
echo "t = 395n  coarse $&coarse_port_7  fine $&fine_port_7  req $&req_port_7  lock $&lock_port_7  from S, T and F: coarse $&coarse_code_7  fine $&fine_code_7  past-turn elements $&past_turn_7"
if coarse_port_7 ne 5 or fine_port_7 ne 104 or coarse_code_7 ne 5 or fine_code_7 ne 104 or past_turn_7 ne 1 or req_port_7 ne 1 or lock_port_7 ne 1
  echo "FAIL t = 395n: expected coarse 5, fine 104, req 1, lock 1"
  let failures = failures + 1
end

* Fail the run on any mismatch, because a $fatal in the logic stops only vvp
if failures > 0
  echo "smoke: $&failures samples wrong"
  quit 1
end
echo "smoke: all samples as expected"
.endc
.end

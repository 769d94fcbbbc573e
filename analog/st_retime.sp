* Ring-clocked code retiming

* Flop on the rising edge of ck, preset to 0
* The master is dynamic while ck is high, and the slave holds through a clocked keeper.
.subckt st_retime_flop0 d q ck ckb rst_n vdd vss
xm1 m ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate, d is quiet at the edge
xm2 m ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate, d is quiet at the edge
xm3 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ writes the slave through the pass gate
xm4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges
xm5 s ck mb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ pass gate widened for clock to q
xm6 s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ pass gate widened for clock to q
xm7 q s vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives a lattice or fine gate and its wire
xm8 q s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ twice n for equal edges
xm9 k1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, weak against the preset
xm10 s ck k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper off while the slave is open
xm11 s ckb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper off while the slave is open
xm12 k2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, weak against the preset
xm13 s rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ preset to 0, beats the long keeper
.ends

* Flop on the rising edge of ck, preset to 1
.subckt st_retime_flop1 d q ck ckb rst vdd vss
xm1 m ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate, d is quiet at the edge
xm2 m ck d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate, d is quiet at the edge
xm3 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ writes the slave through the pass gate
xm4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges
xm5 s ck mb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ pass gate widened for clock to q
xm6 s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ pass gate widened for clock to q
xm7 q s vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives a lattice or fine gate and its wire
xm8 q s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ twice n for equal edges
xm9 k1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, weak against the preset
xm10 s ck k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper off while the slave is open
xm11 s ckb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper off while the slave is open
xm12 k2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long keeper, weak against the preset
xm13 s rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ preset to 1, beats the long keeper
.ends

.subckt st_retime clk ld req rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 q0 q1
+ q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33
+ q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61
+ vdd vss

* Buffer reset for the presets
xm1 rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 25 preset gates, reset is slow
xm2 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges
xm3 rst_n_buf rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 39 preset gates, reset is slow
xm4 rst_n_buf rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges

* Buffer the ring clock
* To load on the falling edge instead, add one inverter between clk and xm5/xm6.
xm5 ck_n clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ modest load on the ring buffer
xm6 ck_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ twice n for equal edges
xm7 ck ck_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives the gate, two flops and the latch
xm8 ck ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice n for equal edges
ccw_ck ck vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1

* Synchronise req to the ring clock
xsync0 req req_meta ck ck_n rst_n_buf vdd vss st_retime_flop0
xsync1 req_meta req_sync ck ck_n rst_n_buf vdd vss st_retime_flop0

* Enable the gate in count 4 once req has arrived
xm9 en_n ld n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series, tripled
xm10 n1 req_sync n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series, tripled
xm11 n2 rst_n_buf vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series, tripled
xm12 en_n ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-up, one switches at a time
xm13 en_n req_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-up, one switches at a time
xm14 en_n rst_n_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-up, one switches at a time

* Latch the enable while ck is low
xm15 en_l ck_n en_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm16 en_l ck en_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm17 en en_l vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the clock gate
xm18 en en_l vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges

* Gate the clock
xm19 gck_n ck n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, sized for both clock drivers
xm20 n3 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, sized for both clock drivers
xm21 gck_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ parallel pull-up, one switches at a time
xm22 gck_n en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ parallel pull-up, one switches at a time

* Drive both clock phases into 62 flops
* gck_b is taken from gck_n through two stages, not from gck, to keep its driver off the gck net.
xm23 gck gck_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 186 gates and 320 um of wire
xm24 gck gck_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twice n for equal edges
xm25 gck_p gck_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ predriver, a quarter of the gck_b driver
xm26 gck_p gck_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice n for equal edges
xm27 gck_b gck_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 186 gates and 320 um of wire
xm28 gck_b gck_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twice n for equal edges
ccw_gck gck vss {320*0.2f*sw_fox_cap}  $ 320 um of metal 2 along the flop row
ccw_gck_b gck_b vss {320*0.2f*sw_fox_cap}  $ 320 um of metal 2 along the flop row

* Hold the code (s0..s15, t0..t15, f0..f29), preset to coarse 8, fine 128
xbit0 d0 q0 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit1 d1 q1 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit2 d2 q2 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit3 d3 q3 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit4 d4 q4 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit5 d5 q5 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit6 d6 q6 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit7 d7 q7 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit8 d8 q8 gck gck_b rst vdd vss st_retime_flop1
xbit9 d9 q9 gck gck_b rst vdd vss st_retime_flop1
xbit10 d10 q10 gck gck_b rst vdd vss st_retime_flop1
xbit11 d11 q11 gck gck_b rst vdd vss st_retime_flop1
xbit12 d12 q12 gck gck_b rst vdd vss st_retime_flop1
xbit13 d13 q13 gck gck_b rst vdd vss st_retime_flop1
xbit14 d14 q14 gck gck_b rst vdd vss st_retime_flop1
xbit15 d15 q15 gck gck_b rst vdd vss st_retime_flop1
xbit16 d16 q16 gck gck_b rst vdd vss st_retime_flop1
xbit17 d17 q17 gck gck_b rst vdd vss st_retime_flop1
xbit18 d18 q18 gck gck_b rst vdd vss st_retime_flop1
xbit19 d19 q19 gck gck_b rst vdd vss st_retime_flop1
xbit20 d20 q20 gck gck_b rst vdd vss st_retime_flop1
xbit21 d21 q21 gck gck_b rst vdd vss st_retime_flop1
xbit22 d22 q22 gck gck_b rst vdd vss st_retime_flop1
xbit23 d23 q23 gck gck_b rst vdd vss st_retime_flop1
xbit24 d24 q24 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit25 d25 q25 gck gck_b rst vdd vss st_retime_flop1
xbit26 d26 q26 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit27 d27 q27 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit28 d28 q28 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit29 d29 q29 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit30 d30 q30 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit31 d31 q31 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit32 d32 q32 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit33 d33 q33 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit34 d34 q34 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit35 d35 q35 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit36 d36 q36 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit37 d37 q37 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit38 d38 q38 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit39 d39 q39 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit40 d40 q40 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit41 d41 q41 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit42 d42 q42 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit43 d43 q43 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit44 d44 q44 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit45 d45 q45 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit46 d46 q46 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit47 d47 q47 gck gck_b rst vdd vss st_retime_flop1
xbit48 d48 q48 gck gck_b rst vdd vss st_retime_flop1
xbit49 d49 q49 gck gck_b rst vdd vss st_retime_flop1
xbit50 d50 q50 gck gck_b rst vdd vss st_retime_flop1
xbit51 d51 q51 gck gck_b rst vdd vss st_retime_flop1
xbit52 d52 q52 gck gck_b rst vdd vss st_retime_flop1
xbit53 d53 q53 gck gck_b rst vdd vss st_retime_flop1
xbit54 d54 q54 gck gck_b rst vdd vss st_retime_flop1
xbit55 d55 q55 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit56 d56 q56 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit57 d57 q57 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit58 d58 q58 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit59 d59 q59 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit60 d60 q60 gck gck_b rst_n_buf vdd vss st_retime_flop0
xbit61 d61 q61 gck gck_b rst_n_buf vdd vss st_retime_flop0

.ends

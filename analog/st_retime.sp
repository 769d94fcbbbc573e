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

* Fine flop, preset to 0, also set early while set is high and d is high
.subckt st_retime_fine0 d q ck ckb set rst_n vdd vss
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
xm14 s set n_set vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ early set, beats the long keeper
xm15 n_set d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series with xm14
.ends

* Fine flop, preset to 1, also set early while set is high and d is high
.subckt st_retime_fine1 d q ck ckb set rst vdd vss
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
xm14 s set n_set vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ early set, beats the long keeper
xm15 n_set d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series with xm14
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

* Take the ring clock off osc with a light load
xm5a clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, adds little to the fine load on osc
xm5b clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice n for equal edges
xm5c clk_buf clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the clock buffer and the fine enable latch
xm5d clk_buf clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges

* Buffer the ring clock in both phases
xm5 ck_n clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives ck, two clock gates and the latches
xm6 ck_n clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ twice n for equal edges
xm7 ck ck_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives a gate, two flops and three latches
xm8 ck ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ twice n for equal edges
ccw_ck ck vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1

* Synchronise req to the ring clock
xsync0 req req_meta ck ck_n rst_n_buf vdd vss st_retime_flop0
xsync1 req_meta req_sync ck ck_n rst_n_buf vdd vss st_retime_flop0

* Enable the load in count 4 once req has arrived
xm9 en_n ld n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series, tripled
xm10 n1 req_sync n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series, tripled
xm11 n2 rst_n_buf vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ three in series, tripled
xm12 en_n ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-up, one switches at a time
xm13 en_n req_sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-up, one switches at a time
xm14 en_n rst_n_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pull-up, one switches at a time

* Load in three phases
* Even elements load on the falling edge inside count 4 and odd elements on the rising
* edge that ends it, so each element changes while its own input is low. Rising fine
* bits are set with the even elements and falling ones wait for the next falling edge,
* so the fine load never leads a coarse step that it offsets and no half period is short.

* Latch the even enable while ck is high
* The ring stops with its clock low, so this latch and the fine one are shut while
* it is stopped. Reset clears both, so no gated clock runs while the flops preset.
xm15 en_even_l ck en_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm16 en_even_l ck_n en_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm63 en_even_l rst_n_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the latch in reset
xm17 en_even en_even_l vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives one clock gate
xm18 en_even en_even_l vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges

* Latch the odd enable while ck is low
xm19 en_odd_l ck_n en_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm20 en_odd_l ck en_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm21 en_odd en_odd_l vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives a clock gate and a latch
xm22 en_odd en_odd_l vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges

* Latch the fine enable from the odd one while clk_buf is high
* The latch closes on clk_buf, one stage ahead of the odd latch that feeds it, to avoid a race.
xm23 en_fine_l clk_buf en_odd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm24 en_fine_l ck_n en_odd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum pass gate
xm64 en_fine_l rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the latch in reset
xm25 en_fine_n en_fine_l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one inverter
xm26 en_fine_n en_fine_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice n for equal edges
xm27 en_fine en_fine_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives one clock gate
xm28 en_fine en_fine_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n for equal edges

* Gate the even clock, high while ck is low in count 4
xm31 gck_even_n ck_n n_even vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair, sized for three drivers
xm32 n_even en_even vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair, sized for three drivers
xm33 gck_even_n ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ parallel pull-up, one switches at a time
xm34 gck_even_n en_even vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ parallel pull-up, one switches at a time
xm35 gck_even gck_even_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 48 flop gates and the wire
xm36 gck_even gck_even_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twice n for equal edges
xm37 gck_even_p gck_even_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ predriver, a quarter of the gck_even_b driver
xm38 gck_even_p gck_even_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ twice n for equal edges
xm39 gck_even_b gck_even_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 48 flop gates and the wire
xm40 gck_even_b gck_even_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twice n for equal edges
xm61 fine_set gck_even_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 30 fine set gates and the wire
xm62 fine_set gck_even_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice n for equal edges
ccw_gck_even gck_even vss {160*0.2f*sw_fox_cap}  $ 160 um of metal 2 along its flops
ccw_gck_even_b gck_even_b vss {160*0.2f*sw_fox_cap}  $ 160 um of metal 2 along its flops
ccw_fine_set fine_set vss {150*0.2f*sw_fox_cap}  $ 150 um of metal 2 along the fine flops

* Gate the odd clock, high while ck is high at the end of count 4
xm41 gck_odd_n ck n_odd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, sized for both clock drivers
xm42 n_odd en_odd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, sized for both clock drivers
xm43 gck_odd_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ parallel pull-up, one switches at a time
xm44 gck_odd_n en_odd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ parallel pull-up, one switches at a time
xm45 gck_odd gck_odd_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 48 flop gates and the wire
xm46 gck_odd gck_odd_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twice n for equal edges
xm47 gck_odd_p gck_odd_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ predriver, a quarter of the gck_odd_b driver
xm48 gck_odd_p gck_odd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ twice n for equal edges
xm49 gck_odd_b gck_odd_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 48 flop gates and the wire
xm50 gck_odd_b gck_odd_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ twice n for equal edges
ccw_gck_odd gck_odd vss {160*0.2f*sw_fox_cap}  $ 160 um of metal 2 along its flops
ccw_gck_odd_b gck_odd_b vss {160*0.2f*sw_fox_cap}  $ 160 um of metal 2 along its flops

* Gate the fine clock, high while ck is low in count 5
xm51 gck_fine_n ck_n n_fine vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, sized for both clock drivers
xm52 n_fine en_fine vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, sized for both clock drivers
xm53 gck_fine_n ck_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ parallel pull-up, one switches at a time
xm54 gck_fine_n en_fine vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ parallel pull-up, one switches at a time
xm55 gck_fine gck_fine_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 90 flop gates and the wire
xm56 gck_fine gck_fine_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice n for equal edges
xm57 gck_fine_p gck_fine_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ predriver, a quarter of the gck_fine_b driver
xm58 gck_fine_p gck_fine_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice n for equal edges
xm59 gck_fine_b gck_fine_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 90 flop gates and the wire
xm60 gck_fine_b gck_fine_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice n for equal edges
ccw_gck_fine gck_fine vss {150*0.2f*sw_fox_cap}  $ 150 um of metal 2 along its flops
ccw_gck_fine_b gck_fine_b vss {150*0.2f*sw_fox_cap}  $ 150 um of metal 2 along its flops

* Hold the code (s0..s15, t0..t15, f0..f29), preset to coarse 8, fine 128
xbit0 d0 q0 gck_even gck_even_b rst_n_buf vdd vss st_retime_flop0
xbit1 d1 q1 gck_odd gck_odd_b rst_n_buf vdd vss st_retime_flop0
xbit2 d2 q2 gck_even gck_even_b rst_n_buf vdd vss st_retime_flop0
xbit3 d3 q3 gck_odd gck_odd_b rst_n_buf vdd vss st_retime_flop0
xbit4 d4 q4 gck_even gck_even_b rst_n_buf vdd vss st_retime_flop0
xbit5 d5 q5 gck_odd gck_odd_b rst_n_buf vdd vss st_retime_flop0
xbit6 d6 q6 gck_even gck_even_b rst_n_buf vdd vss st_retime_flop0
xbit7 d7 q7 gck_odd gck_odd_b rst_n_buf vdd vss st_retime_flop0
xbit8 d8 q8 gck_even gck_even_b rst vdd vss st_retime_flop1
xbit9 d9 q9 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit10 d10 q10 gck_even gck_even_b rst vdd vss st_retime_flop1
xbit11 d11 q11 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit12 d12 q12 gck_even gck_even_b rst vdd vss st_retime_flop1
xbit13 d13 q13 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit14 d14 q14 gck_even gck_even_b rst vdd vss st_retime_flop1
xbit15 d15 q15 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit16 d16 q16 gck_even gck_even_b rst vdd vss st_retime_flop1
xbit17 d17 q17 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit18 d18 q18 gck_even gck_even_b rst vdd vss st_retime_flop1
xbit19 d19 q19 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit20 d20 q20 gck_even gck_even_b rst vdd vss st_retime_flop1
xbit21 d21 q21 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit22 d22 q22 gck_even gck_even_b rst vdd vss st_retime_flop1
xbit23 d23 q23 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit24 d24 q24 gck_even gck_even_b rst_n_buf vdd vss st_retime_flop0
xbit25 d25 q25 gck_odd gck_odd_b rst vdd vss st_retime_flop1
xbit26 d26 q26 gck_even gck_even_b rst_n_buf vdd vss st_retime_flop0
xbit27 d27 q27 gck_odd gck_odd_b rst_n_buf vdd vss st_retime_flop0
xbit28 d28 q28 gck_even gck_even_b rst_n_buf vdd vss st_retime_flop0
xbit29 d29 q29 gck_odd gck_odd_b rst_n_buf vdd vss st_retime_flop0
xbit30 d30 q30 gck_even gck_even_b rst_n_buf vdd vss st_retime_flop0
xbit31 d31 q31 gck_odd gck_odd_b rst_n_buf vdd vss st_retime_flop0
xbit32 d32 q32 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit33 d33 q33 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit34 d34 q34 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit35 d35 q35 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit36 d36 q36 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit37 d37 q37 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit38 d38 q38 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit39 d39 q39 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit40 d40 q40 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit41 d41 q41 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit42 d42 q42 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit43 d43 q43 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit44 d44 q44 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit45 d45 q45 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit46 d46 q46 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit47 d47 q47 gck_fine gck_fine_b fine_set rst vdd vss st_retime_fine1
xbit48 d48 q48 gck_fine gck_fine_b fine_set rst vdd vss st_retime_fine1
xbit49 d49 q49 gck_fine gck_fine_b fine_set rst vdd vss st_retime_fine1
xbit50 d50 q50 gck_fine gck_fine_b fine_set rst vdd vss st_retime_fine1
xbit51 d51 q51 gck_fine gck_fine_b fine_set rst vdd vss st_retime_fine1
xbit52 d52 q52 gck_fine gck_fine_b fine_set rst vdd vss st_retime_fine1
xbit53 d53 q53 gck_fine gck_fine_b fine_set rst vdd vss st_retime_fine1
xbit54 d54 q54 gck_fine gck_fine_b fine_set rst vdd vss st_retime_fine1
xbit55 d55 q55 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit56 d56 q56 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit57 d57 q57 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit58 d58 q58 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit59 d59 q59 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit60 d60 q60 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0
xbit61 d61 q61 gck_fine gck_fine_b fine_set rst_n_buf vdd vss st_retime_fine0

.ends

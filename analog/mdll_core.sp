* Multiplying DLL core

.subckt mdll_core ref_in clk_out ref_buf early injected div_clk ld rst_n run_req inj_en req
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61
+ q0 q1 q2 q3 vpwr vss

* The supply is named vpwr here, because numparam keeps only the first 100 nodes
* of a line and reads a later vdd, as on the retiming flops, as the global parameter

* Reference buffer
xrefbuf ref_in ref_buf vpwr vss refbuf

* Ring: line, multiplexer and fine loads on osc
xdcdl osc ring tap gate
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ vpwr vss dcdl
xinj ring tap ref_buf sel run osc gate injected vpwr vss inj_mux

* Ring buffer and its loads
xringbuf osc rclk vpwr vss ringbuf
xdiv rclk rst_n inj_en run_req sel run ld div_clk q0 q1 q2 q3 vpwr vss div8
* Clock st_retime from osc, a ring buffer delay ahead of rclk, so the bits land early in the half period
xst osc ld req rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ vpwr vss st_retime
xout rclk clk_out vpwr vss outbuf

* Phase detector on the line tap
xbbpd ref_buf tap early vpwr vss bbpd

* Wire loads between blocks
ccw_ref_buf ref_buf vss {80*0.2f*sw_fox_cap}  $ 80 um of metal 2, 50 um to the logic and 30 um to inj_mux and bbpd
ccw_osc osc vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1 to ringbuf and st_retime
ccw_ring ring vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from the fine array to inj_mux
ccw_gate gate vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from inj_mux to the line
ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to bbpd and inj_mux
ccw_rclk rclk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8, outbuf and the logic
ccw_early early vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic
ccw_injected injected vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic
ccw_sel sel vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 from div8 to inj_mux
ccw_run run vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 from div8 to inj_mux
ccw_ld ld vss {30*0.2f*sw_fox_cap}  $ 30 um of metal 2 from div8 to st_retime
ccw_div_clk div_clk vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic
ccw_q0 q0 vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic
ccw_q1 q1 vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic
ccw_q2 q2 vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic
ccw_q3 q3 vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic
ccw_req req vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 from the logic to st_retime
ccw_run_req run_req vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 from the logic to div8
ccw_inj_en inj_en vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 from the logic to div8
ccw_rst_n rst_n vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 from the logic to div8 and st_retime

* Code buses, lumped
* Each bit from the logic to st_retime is taken as 50 um of metal 2, and each
* line bit from st_retime to the line as 30 um of metal 2.
ccw_d0 d0 vss {50*0.2f*sw_fox_cap}
ccw_d1 d1 vss {50*0.2f*sw_fox_cap}
ccw_d2 d2 vss {50*0.2f*sw_fox_cap}
ccw_d3 d3 vss {50*0.2f*sw_fox_cap}
ccw_d4 d4 vss {50*0.2f*sw_fox_cap}
ccw_d5 d5 vss {50*0.2f*sw_fox_cap}
ccw_d6 d6 vss {50*0.2f*sw_fox_cap}
ccw_d7 d7 vss {50*0.2f*sw_fox_cap}
ccw_d8 d8 vss {50*0.2f*sw_fox_cap}
ccw_d9 d9 vss {50*0.2f*sw_fox_cap}
ccw_d10 d10 vss {50*0.2f*sw_fox_cap}
ccw_d11 d11 vss {50*0.2f*sw_fox_cap}
ccw_d12 d12 vss {50*0.2f*sw_fox_cap}
ccw_d13 d13 vss {50*0.2f*sw_fox_cap}
ccw_d14 d14 vss {50*0.2f*sw_fox_cap}
ccw_d15 d15 vss {50*0.2f*sw_fox_cap}
ccw_d16 d16 vss {50*0.2f*sw_fox_cap}
ccw_d17 d17 vss {50*0.2f*sw_fox_cap}
ccw_d18 d18 vss {50*0.2f*sw_fox_cap}
ccw_d19 d19 vss {50*0.2f*sw_fox_cap}
ccw_d20 d20 vss {50*0.2f*sw_fox_cap}
ccw_d21 d21 vss {50*0.2f*sw_fox_cap}
ccw_d22 d22 vss {50*0.2f*sw_fox_cap}
ccw_d23 d23 vss {50*0.2f*sw_fox_cap}
ccw_d24 d24 vss {50*0.2f*sw_fox_cap}
ccw_d25 d25 vss {50*0.2f*sw_fox_cap}
ccw_d26 d26 vss {50*0.2f*sw_fox_cap}
ccw_d27 d27 vss {50*0.2f*sw_fox_cap}
ccw_d28 d28 vss {50*0.2f*sw_fox_cap}
ccw_d29 d29 vss {50*0.2f*sw_fox_cap}
ccw_d30 d30 vss {50*0.2f*sw_fox_cap}
ccw_d31 d31 vss {50*0.2f*sw_fox_cap}
ccw_d32 d32 vss {50*0.2f*sw_fox_cap}
ccw_d33 d33 vss {50*0.2f*sw_fox_cap}
ccw_d34 d34 vss {50*0.2f*sw_fox_cap}
ccw_d35 d35 vss {50*0.2f*sw_fox_cap}
ccw_d36 d36 vss {50*0.2f*sw_fox_cap}
ccw_d37 d37 vss {50*0.2f*sw_fox_cap}
ccw_d38 d38 vss {50*0.2f*sw_fox_cap}
ccw_d39 d39 vss {50*0.2f*sw_fox_cap}
ccw_d40 d40 vss {50*0.2f*sw_fox_cap}
ccw_d41 d41 vss {50*0.2f*sw_fox_cap}
ccw_d42 d42 vss {50*0.2f*sw_fox_cap}
ccw_d43 d43 vss {50*0.2f*sw_fox_cap}
ccw_d44 d44 vss {50*0.2f*sw_fox_cap}
ccw_d45 d45 vss {50*0.2f*sw_fox_cap}
ccw_d46 d46 vss {50*0.2f*sw_fox_cap}
ccw_d47 d47 vss {50*0.2f*sw_fox_cap}
ccw_d48 d48 vss {50*0.2f*sw_fox_cap}
ccw_d49 d49 vss {50*0.2f*sw_fox_cap}
ccw_d50 d50 vss {50*0.2f*sw_fox_cap}
ccw_d51 d51 vss {50*0.2f*sw_fox_cap}
ccw_d52 d52 vss {50*0.2f*sw_fox_cap}
ccw_d53 d53 vss {50*0.2f*sw_fox_cap}
ccw_d54 d54 vss {50*0.2f*sw_fox_cap}
ccw_d55 d55 vss {50*0.2f*sw_fox_cap}
ccw_d56 d56 vss {50*0.2f*sw_fox_cap}
ccw_d57 d57 vss {50*0.2f*sw_fox_cap}
ccw_d58 d58 vss {50*0.2f*sw_fox_cap}
ccw_d59 d59 vss {50*0.2f*sw_fox_cap}
ccw_d60 d60 vss {50*0.2f*sw_fox_cap}
ccw_d61 d61 vss {50*0.2f*sw_fox_cap}
ccw_s0 s0 vss {30*0.2f*sw_fox_cap}
ccw_s1 s1 vss {30*0.2f*sw_fox_cap}
ccw_s2 s2 vss {30*0.2f*sw_fox_cap}
ccw_s3 s3 vss {30*0.2f*sw_fox_cap}
ccw_s4 s4 vss {30*0.2f*sw_fox_cap}
ccw_s5 s5 vss {30*0.2f*sw_fox_cap}
ccw_s6 s6 vss {30*0.2f*sw_fox_cap}
ccw_s7 s7 vss {30*0.2f*sw_fox_cap}
ccw_s8 s8 vss {30*0.2f*sw_fox_cap}
ccw_s9 s9 vss {30*0.2f*sw_fox_cap}
ccw_s10 s10 vss {30*0.2f*sw_fox_cap}
ccw_s11 s11 vss {30*0.2f*sw_fox_cap}
ccw_s12 s12 vss {30*0.2f*sw_fox_cap}
ccw_s13 s13 vss {30*0.2f*sw_fox_cap}
ccw_s14 s14 vss {30*0.2f*sw_fox_cap}
ccw_s15 s15 vss {30*0.2f*sw_fox_cap}
ccw_t0 t0 vss {30*0.2f*sw_fox_cap}
ccw_t1 t1 vss {30*0.2f*sw_fox_cap}
ccw_t2 t2 vss {30*0.2f*sw_fox_cap}
ccw_t3 t3 vss {30*0.2f*sw_fox_cap}
ccw_t4 t4 vss {30*0.2f*sw_fox_cap}
ccw_t5 t5 vss {30*0.2f*sw_fox_cap}
ccw_t6 t6 vss {30*0.2f*sw_fox_cap}
ccw_t7 t7 vss {30*0.2f*sw_fox_cap}
ccw_t8 t8 vss {30*0.2f*sw_fox_cap}
ccw_t9 t9 vss {30*0.2f*sw_fox_cap}
ccw_t10 t10 vss {30*0.2f*sw_fox_cap}
ccw_t11 t11 vss {30*0.2f*sw_fox_cap}
ccw_t12 t12 vss {30*0.2f*sw_fox_cap}
ccw_t13 t13 vss {30*0.2f*sw_fox_cap}
ccw_t14 t14 vss {30*0.2f*sw_fox_cap}
ccw_t15 t15 vss {30*0.2f*sw_fox_cap}
ccw_f0 f0 vss {30*0.2f*sw_fox_cap}
ccw_f1 f1 vss {30*0.2f*sw_fox_cap}
ccw_f2 f2 vss {30*0.2f*sw_fox_cap}
ccw_f3 f3 vss {30*0.2f*sw_fox_cap}
ccw_f4 f4 vss {30*0.2f*sw_fox_cap}
ccw_f5 f5 vss {30*0.2f*sw_fox_cap}
ccw_f6 f6 vss {30*0.2f*sw_fox_cap}
ccw_f7 f7 vss {30*0.2f*sw_fox_cap}
ccw_f8 f8 vss {30*0.2f*sw_fox_cap}
ccw_f9 f9 vss {30*0.2f*sw_fox_cap}
ccw_f10 f10 vss {30*0.2f*sw_fox_cap}
ccw_f11 f11 vss {30*0.2f*sw_fox_cap}
ccw_f12 f12 vss {30*0.2f*sw_fox_cap}
ccw_f13 f13 vss {30*0.2f*sw_fox_cap}
ccw_f14 f14 vss {30*0.2f*sw_fox_cap}
ccw_f15 f15 vss {30*0.2f*sw_fox_cap}
ccw_f16 f16 vss {30*0.2f*sw_fox_cap}
ccw_f17 f17 vss {30*0.2f*sw_fox_cap}
ccw_f18 f18 vss {30*0.2f*sw_fox_cap}
ccw_f19 f19 vss {30*0.2f*sw_fox_cap}
ccw_f20 f20 vss {30*0.2f*sw_fox_cap}
ccw_f21 f21 vss {30*0.2f*sw_fox_cap}
ccw_f22 f22 vss {30*0.2f*sw_fox_cap}
ccw_f23 f23 vss {30*0.2f*sw_fox_cap}
ccw_f24 f24 vss {30*0.2f*sw_fox_cap}
ccw_f25 f25 vss {30*0.2f*sw_fox_cap}
ccw_f26 f26 vss {30*0.2f*sw_fox_cap}
ccw_f27 f27 vss {30*0.2f*sw_fox_cap}
ccw_f28 f28 vss {30*0.2f*sw_fox_cap}
ccw_f29 f29 vss {30*0.2f*sw_fox_cap}

.ends mdll_core

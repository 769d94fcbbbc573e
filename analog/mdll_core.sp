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

.ends mdll_core

* Injection window testbench body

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

* Reference through 100 ohm, its source vref written by the driver
rref ref_src ref 100

* Reset, then request a run with injection on, so the ring waits for the first reference edge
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


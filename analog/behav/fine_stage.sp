* Fine stage, behavioural

* Unit load, split 7 to 9 between osc and ring with a copy of the ring share on tap,
* and the sense capacitor that is part of the fixed load
.param fine_stage_cunit = 1f
.param fine_stage_csense = 1f
.param fine_stage_swing = 20

.func fine_stage_hi(x, vd) {0.5*(1 + tanh(fine_stage_swing*(x/vd - 0.5)))}

* Switched load on one node, share of each unit on it
.subckt fine_stage_node node f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ vdd vss share=0.5

* Sense the slew of the node
csense node sense {fine_stage_csense}
vsense sense vss 0

* Draw the switched load as a multiple of the sensed current
bload node vss i = {share*fine_stage_cunit/fine_stage_csense}*i(vsense)*(
+ fine_stage_hi(v(f0,vss), v(vdd,vss)) + fine_stage_hi(v(f1,vss), v(vdd,vss)) + fine_stage_hi(v(f2,vss), v(vdd,vss)) + fine_stage_hi(v(f3,vss), v(vdd,vss)) + fine_stage_hi(v(f4,vss), v(vdd,vss)) + fine_stage_hi(v(f5,vss), v(vdd,vss)) + fine_stage_hi(v(f6,vss), v(vdd,vss)) + fine_stage_hi(v(f7,vss), v(vdd,vss)) + fine_stage_hi(v(f8,vss), v(vdd,vss)) + fine_stage_hi(v(f9,vss), v(vdd,vss)) + fine_stage_hi(v(f10,vss), v(vdd,vss)) + fine_stage_hi(v(f11,vss), v(vdd,vss)) + fine_stage_hi(v(f12,vss), v(vdd,vss)) + fine_stage_hi(v(f13,vss), v(vdd,vss)) + fine_stage_hi(v(f14,vss), v(vdd,vss))
+ + 16*(fine_stage_hi(v(f15,vss), v(vdd,vss)) + fine_stage_hi(v(f16,vss), v(vdd,vss)) + fine_stage_hi(v(f17,vss), v(vdd,vss)) + fine_stage_hi(v(f18,vss), v(vdd,vss)) + fine_stage_hi(v(f19,vss), v(vdd,vss)) + fine_stage_hi(v(f20,vss), v(vdd,vss)) + fine_stage_hi(v(f21,vss), v(vdd,vss)) + fine_stage_hi(v(f22,vss), v(vdd,vss)) + fine_stage_hi(v(f23,vss), v(vdd,vss)) + fine_stage_hi(v(f24,vss), v(vdd,vss)) + fine_stage_hi(v(f25,vss), v(vdd,vss)) + fine_stage_hi(v(f26,vss), v(vdd,vss)) + fine_stage_hi(v(f27,vss), v(vdd,vss)) + fine_stage_hi(v(f28,vss), v(vdd,vss)) + fine_stage_hi(v(f29,vss), v(vdd,vss))))

.ends fine_stage_node

.subckt fine_stage osc ring tap f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ vdd vss
xosc osc f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ vdd vss fine_stage_node share=0.4375
xring ring f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ vdd vss fine_stage_node share=0.5625
xtap tap f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29
+ vdd vss fine_stage_node share=0.5625
.ends fine_stage

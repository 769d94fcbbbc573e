* Coarse line, behavioural

* Lattice NAND delay and drive
.param coarse_line_tnand = 50p
.param coarse_line_rout = 2k
.param coarse_line_cin = 5f
.param coarse_line_swing = 20

.func coarse_line_hi(x, vd) {0.5*(1 + tanh(coarse_line_swing*(x/vd - 0.5)))}

.subckt coarse_line_behav_nand2 a b y vdd vss
bup vdd y i = (1 - coarse_line_hi(v(a,vss), v(vdd,vss))*coarse_line_hi(v(b,vss), v(vdd,vss)))*v(vdd,y)/{coarse_line_rout}
bdn y vss i = coarse_line_hi(v(a,vss), v(vdd,vss))*coarse_line_hi(v(b,vss), v(vdd,vss))*v(y,vss)/{coarse_line_rout}
cy y vss {coarse_line_tnand/(0.693*coarse_line_rout)}
.ends coarse_line_behav_nand2

.subckt coarse_line_behav_nand3 a b c y vdd vss
bup vdd y i = (1 - coarse_line_hi(v(a,vss), v(vdd,vss))*coarse_line_hi(v(b,vss), v(vdd,vss))*coarse_line_hi(v(c,vss), v(vdd,vss)))*v(vdd,y)/{coarse_line_rout}
bdn y vss i = coarse_line_hi(v(a,vss), v(vdd,vss))*coarse_line_hi(v(b,vss), v(vdd,vss))*coarse_line_hi(v(c,vss), v(vdd,vss))*v(y,vss)/{coarse_line_rout}
cy y vss {coarse_line_tnand/(0.693*coarse_line_rout)}
.ends coarse_line_behav_nand3

.subckt coarse_line in out tap gate s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss

* Input load
cin in vss {coarse_line_cin}

* Return end with the window gate, and its ungated replica
xr0 x0 r1 gate out vdd vss coarse_line_behav_nand3
xtap x0 r1 vdd tap vdd vss coarse_line_behav_nand3

* Elements
xa0 in t0 a1 vdd vss coarse_line_behav_nand2
xx0 in s0 x0 vdd vss coarse_line_behav_nand2

xa1 a1 t1 a2 vdd vss coarse_line_behav_nand2
xx1 a1 s1 x1 vdd vss coarse_line_behav_nand2
xr1 x1 r2 r1 vdd vss coarse_line_behav_nand2

xa2 a2 t2 a3 vdd vss coarse_line_behav_nand2
xx2 a2 s2 x2 vdd vss coarse_line_behav_nand2
xr2 x2 r3 r2 vdd vss coarse_line_behav_nand2

xa3 a3 t3 a4 vdd vss coarse_line_behav_nand2
xx3 a3 s3 x3 vdd vss coarse_line_behav_nand2
xr3 x3 r4 r3 vdd vss coarse_line_behav_nand2

xa4 a4 t4 a5 vdd vss coarse_line_behav_nand2
xx4 a4 s4 x4 vdd vss coarse_line_behav_nand2
xr4 x4 r5 r4 vdd vss coarse_line_behav_nand2

xa5 a5 t5 a6 vdd vss coarse_line_behav_nand2
xx5 a5 s5 x5 vdd vss coarse_line_behav_nand2
xr5 x5 r6 r5 vdd vss coarse_line_behav_nand2

xa6 a6 t6 a7 vdd vss coarse_line_behav_nand2
xx6 a6 s6 x6 vdd vss coarse_line_behav_nand2
xr6 x6 r7 r6 vdd vss coarse_line_behav_nand2

xa7 a7 t7 a8 vdd vss coarse_line_behav_nand2
xx7 a7 s7 x7 vdd vss coarse_line_behav_nand2
xr7 x7 r8 r7 vdd vss coarse_line_behav_nand2

xa8 a8 t8 a9 vdd vss coarse_line_behav_nand2
xx8 a8 s8 x8 vdd vss coarse_line_behav_nand2
xr8 x8 r9 r8 vdd vss coarse_line_behav_nand2

xa9 a9 t9 a10 vdd vss coarse_line_behav_nand2
xx9 a9 s9 x9 vdd vss coarse_line_behav_nand2
xr9 x9 r10 r9 vdd vss coarse_line_behav_nand2

xa10 a10 t10 a11 vdd vss coarse_line_behav_nand2
xx10 a10 s10 x10 vdd vss coarse_line_behav_nand2
xr10 x10 r11 r10 vdd vss coarse_line_behav_nand2

xa11 a11 t11 a12 vdd vss coarse_line_behav_nand2
xx11 a11 s11 x11 vdd vss coarse_line_behav_nand2
xr11 x11 r12 r11 vdd vss coarse_line_behav_nand2

xa12 a12 t12 a13 vdd vss coarse_line_behav_nand2
xx12 a12 s12 x12 vdd vss coarse_line_behav_nand2
xr12 x12 r13 r12 vdd vss coarse_line_behav_nand2

xa13 a13 t13 a14 vdd vss coarse_line_behav_nand2
xx13 a13 s13 x13 vdd vss coarse_line_behav_nand2
xr13 x13 r14 r13 vdd vss coarse_line_behav_nand2

xa14 a14 t14 a15 vdd vss coarse_line_behav_nand2
xx14 a14 s14 x14 vdd vss coarse_line_behav_nand2
xr14 x14 r15 r14 vdd vss coarse_line_behav_nand2

xa15 a15 t15 a16 vdd vss coarse_line_behav_nand2
xx15 a15 s15 x15 vdd vss coarse_line_behav_nand2
xr15 x15 vdd r15 vdd vss coarse_line_behav_nand2

.ends coarse_line

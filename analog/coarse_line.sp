* NAND lattice coarse line

* Lattice NAND2, a is the fast input next to the output
.subckt coarse_line_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum length, the loaded gate sets a coarse step of four gate delays
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two in series against one pmos, balances tpHL with tpLH
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ same as xmna
.ends coarse_line_nand2

* Folded return NAND3, a is the fast input
.subckt coarse_line_nand3 a b c y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ twice the first cut, pulls ring through its share of the fine loads
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14  $ x0 input, 1.5 times xmpa, because at coarse 0 it alone pulls ring up, which took four times the fall at ss_hot
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ same as xmpa
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=6.30 l=0.15 ad=1.8270 as=1.8270 pd=13.18 ps=13.18  $ low Vt, 2.5 times the pmos, so ring is low before x0 falls after an injected edge
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=6.30 l=0.15 ad=1.8270 as=1.8270 pd=13.18 ps=13.18  $ same as xmna
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=6.30 l=0.15 ad=1.8270 as=1.8270 pd=13.18 ps=13.18  $ same as xmna
.ends coarse_line_nand3

* One element with its dummy loads
.subckt coarse_line_element a next x r rnext s t vdd vss

* Forward, turn and return gates
xforward a t next vdd vss coarse_line_nand2
xturn a s x vdd vss coarse_line_nand2
xreturn rnext x r vdd vss coarse_line_nand2

* Dummy gates, so x and r drive two inputs like next
xdummy_x x vdd dummy_x vdd vss coarse_line_nand2
xdummy_r r vdd dummy_r vdd vss coarse_line_nand2
.ends coarse_line_element

* Lattice NAND2 at twice the width, for the return that drives both NAND3
.subckt coarse_line_nand2_wide a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ r1 carries two NAND3 inputs, 10 um of gate
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same as xmpa
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 ad=0.3770 as=0.3770 pd=3.18 ps=3.18  $ twice the lattice NAND2
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 ad=0.3770 as=0.3770 pd=3.18 ps=3.18  $ same as xmna
.ends coarse_line_nand2_wide

* Element 1, whose return drives the NAND3 pair
.subckt coarse_line_element1 a next x r rnext s t vdd vss

* Forward, turn and return gates
xforward a t next vdd vss coarse_line_nand2
xturn a s x vdd vss coarse_line_nand2
xreturn rnext x r vdd vss coarse_line_nand2_wide

* Dummy gate on x
xdummy_x x vdd dummy_x vdd vss coarse_line_nand2
.ends coarse_line_element1

.subckt coarse_line in out tap gate s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss

* Element 0 without its return gate
xforward0 in t0 a1 vdd vss coarse_line_nand2
xturn0 in s0 x0 vdd vss coarse_line_nand2

* Fold the multiplexer gate into the last return
xreturn0 r1 x0 gate out vdd vss coarse_line_nand3
xtap r1 x0 vdd tap vdd vss coarse_line_nand3

* Elements 1 to 15
xelement1 a1 a2 x1 r1 r2 s1 t1 vdd vss coarse_line_element1
xelement2 a2 a3 x2 r2 r3 s2 t2 vdd vss coarse_line_element
xelement3 a3 a4 x3 r3 r4 s3 t3 vdd vss coarse_line_element
xelement4 a4 a5 x4 r4 r5 s4 t4 vdd vss coarse_line_element
xelement5 a5 a6 x5 r5 r6 s5 t5 vdd vss coarse_line_element
xelement6 a6 a7 x6 r6 r7 s6 t6 vdd vss coarse_line_element
xelement7 a7 a8 x7 r7 r8 s7 t7 vdd vss coarse_line_element
xelement8 a8 a9 x8 r8 r9 s8 t8 vdd vss coarse_line_element
xelement9 a9 a10 x9 r9 r10 s9 t9 vdd vss coarse_line_element
xelement10 a10 a11 x10 r10 r11 s10 t10 vdd vss coarse_line_element
xelement11 a11 a12 x11 r11 r12 s11 t11 vdd vss coarse_line_element
xelement12 a12 a13 x12 r12 r13 s12 t12 vdd vss coarse_line_element
xelement13 a13 a14 x13 r13 r14 s13 t13 vdd vss coarse_line_element
xelement14 a14 a15 x14 r14 r15 s14 t14 vdd vss coarse_line_element
xelement15 a15 a16 x15 r15 vdd s15 t15 vdd vss coarse_line_element

* Load the last forward output like the others
xdummy_end0 a16 vdd dummy_end0 vdd vss coarse_line_nand2
xdummy_end1 a16 vdd dummy_end1 vdd vss coarse_line_nand2
.ends coarse_line

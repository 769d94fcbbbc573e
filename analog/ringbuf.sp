* Ring clock buffer

.subckt ringbuf in out vdd vss

* Input inverter
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small, keeps the osc load near one lattice gate, which sets the lock codes
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half the pmos width for a balanced threshold

* Output inverter
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ ten times the first stage, so its rise into about 40 fF stays quick with slow transistors at -40 °C
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4.62 l=0.15 ad=1.34 as=1.34 pd=9.82 ps=9.82  $ 0.55 of the pmos width, which centres the duty between ss at -40 °C and ff_cold

* Wire load
ccw_mid mid vss {4*0.2f*sw_fox_cap}  $ 4 um of metal 1
.ends ringbuf

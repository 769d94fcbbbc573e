* Ring clock buffer

.subckt ringbuf in out vdd vss

* Input inverter
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small, keeps the osc load near one lattice gate
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half the pmos width for a balanced threshold

* Output inverter
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ four times the first stage, drives about 40 fF
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ half the pmos width

* Wire load
ccw_mid mid vss {4*0.2f*sw_fox_cap}  $ 4 um of metal 1
.ends ringbuf

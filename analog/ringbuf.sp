* Ring clock buffer

.subckt ringbuf in out vdd vss

* Input inverter
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small, keeps the osc load near one lattice gate, which sets the lock codes
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low Vt: mid falls early on osc's slow rise, which makes up for the output's slow rise with slow transistors at -40 °C, and the duty's mismatch spread is half that of a standard nmos

* Output inverter
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ four times the first stage, drives about 40 fF
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36  $ 0.56 of the pmos width: out falls no later after osc than with a standard input nmos, because div8's stop is timed by that fall, and the duty stays under 55% at ff_cold

* Wire load
ccw_mid mid vss {4*0.2f*sw_fox_cap}  $ 4 um of metal 1
.ends ringbuf

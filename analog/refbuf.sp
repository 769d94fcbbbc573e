* Reference clock buffer

.subckt refbuf in out vdd vss

* Square up the input with hysteresis
xm1 nm in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ pull-down stack, sets the rising threshold with xm3
xm2 x in nm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ matches xm1 in the stack
xm3 vdd x nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak feedback, about 0.1 V of hysteresis
xm4 pm in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ twice xm1 for mobility
xm5 x in pm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ matches xm4 in the stack
xm6 vss x pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak feedback, about 0.1 V of hysteresis

* Drive the clock net
xm7 out x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ fanout of about 3 into the clock net
xm8 out x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ twice xm7 for mobility

.ends refbuf

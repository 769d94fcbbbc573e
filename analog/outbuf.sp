* Output clock driver

.subckt outbuf in out vdd vss

* Take the ring buffer output
xm1 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small to keep the ring buffer load near 3 fF; low Vt, so n1 falls early on rclk's slow rise with slow transistors at -40 °C and the larger overdrive cuts the stage's mismatch spread
xm2 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice xm1

* Taper up
xm3 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ taper of about 3.5; low Vt, so clk_out falls earlier, by more with fast transistors at 105 °C than with slow ones at -40 °C
xm4 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ twice xm3
xm5 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ taper of about 3.3
xm6 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ twice xm5
ccw_n3 n3 vss {15*0.2f*sw_fox_cap}  $ 15 um across the output stage gates

* Drive the pad load
xm7 out n3 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9  $ fanout of about 4 into 0.5 pF; 36 um where 28 um gives equal edges, so clk_out falls about 23 ps faster than it rises at tt, which takes about 0.5 point off the duty at every corner and centres it between ss at -40 °C and ff at 105 °C
xm8 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22  $ pull-up into 0.5 pF, a 20 to 80% rise of about 70 ps at tt

.ends outbuf

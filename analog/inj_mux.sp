* NAND injection multiplexer

* Logic inverter
.subckt inj_mux_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small control logic, twice the nmos
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends inj_mux_inv

* Logic NAND2, a next to the output
.subckt inj_mux_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small control logic
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the two-high stack
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmna
.ends inj_mux_nand2

* Logic NAND3, a next to the output
.subckt inj_mux_nand3 a b c y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small control logic
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ tripled for the three-high stack
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
.ends inj_mux_nand3

* Window set and reset, y = not((s1 or s2) and r and en)
.subckt inj_mux_oai s1 s2 r en y vdd vss
xmps1 y s1 p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ two-high stack, wider than the logic pmos
xmps2 p1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmps1
xmpr y r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ single pull-up, logic size
xmpen y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ single pull-up, logic size
xmns1 y s1 n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ three-high stack
xmns2 y s2 n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmns1
xmnr n1 r n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmns1
xmnen n2 en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmns1
.ends inj_mux_oai

* Reference NAND3, a copy of the folded lattice return
.subckt inj_mux_ref_nand3 a b c y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to the lattice NAND3 so both paths match
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmpa
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmpa
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to the lattice NAND3
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
.ends inj_mux_ref_nand3

* Output NAND2 with both inputs on equal footing
.subckt inj_mux_out_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ drives osc with the full fine load
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66  $ same as xmpa
xmna1 y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ stack with a on top
xmnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same as xmna1
xmnb2 y b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ mirrored stack with b on top, so ring and ref see the same gate
xmna2 mid2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same as xmnb2
.ends inj_mux_out_nand2

.subckt inj_mux ring tap ref sel run out gate injected vdd vss

* Sense the ring edge at the ungated tap
xtap_inv tap tap_b vdd vss inj_mux_inv

* Window latch, cleared while run is low
* The reset waits for injected so that the flag is always set before the window closes.
xreset ref tap_b injected reset_b vdd vss inj_mux_nand3
xwindow sel window reset_b run window_b vdd vss inj_mux_oai
xwindow_inv window_b window vdd vss inj_mux_inv

* Injected flag, set by a reference-closed window
xset ref tap_b window set_b vdd vss inj_mux_nand3
xflag set_b flag_b injected vdd vss inj_mux_nand2
xflag_b injected run flag_b vdd vss inj_mux_nand2

* Lattice gate, low in the window or while stopped
xgate window_b run gate_b vdd vss inj_mux_nand2
xgate_inv gate_b gate vdd vss inj_mux_inv

* Reference path
xref ref window run ref_b vdd vss inj_mux_ref_nand3

* Second-level NAND
xout ring ref_b out vdd vss inj_mux_out_nand2

* Wire loads
ccw_ring ring vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1 from the lattice NAND3
ccw_ref_b ref_b vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1, equal to ring
ccw_gate gate vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1 to the lattice NAND3
ccw_out out vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 2 to the line entry
.ends inj_mux

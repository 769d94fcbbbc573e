* Bang-bang phase detector

* Copy of the multiplexer's reference NAND3
.subckt bbpd_ref_nand3 a b c y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to inj_mux_ref_nand3
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmpa
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmpa
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to inj_mux_ref_nand3
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
.ends bbpd_ref_nand3

* Load of the copy, as ref_b is loaded in the multiplexer, less a balance
* Every device is a gate capacitor with its drain and source on its bulk.
* Rebalance here with the bbpd bench (make bbpd-corners) whenever ring, tap or ref_b change their loads.
.subckt bbpd_ref_load y vdd vss

* Output NAND2 gates on ref_b, less the bottom stack device as the balance
* With every gate of ref_b copied the injected edge reaches osc 30 ps before the own edge
* at tt and 5 ps after it at ss_hot (bbpd bench), so about a fifth of the load is left off
* to share that spread between the corners.
xmp_b vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=4.20 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98  $ pull-up with ref_b, as xmpb
xmn_top vss y vss vss sky130_fd_pr__nfet_01v8_lvt w=2.10 l=0.15 ad=0.6090 as=0.6090 pd=4.78 ps=4.78  $ stack device with ref_b on top, as xmnb2

* Wire of ref_b
ccw_ref_b y vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1, as ref_b
.ends bbpd_ref_load

.subckt bbpd clk d early vdd vss

* Copy the reference NAND3 with the load of ref_b
* The copy falls as ref_b does, so the tap is compared with the injected edge at the output NAND2.
xref_copy clk vdd vdd ref_copy vdd vss bbpd_ref_nand3
xref_load ref_copy vdd vss bbpd_ref_load

* Invert the tap and the copy
xmi1 dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum gate, light load on the tap
xmi2 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weaker than xmc4, so the slow tap edge costs it time as the slow ring edge costs the output NAND2
xmc3 r ref_copy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of xmi1
xmc4 r ref_copy vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to the copy's pull-up

* Match the input pair wiring
ccw_dn dn vss {3*0.2f*sw_fox_cap}  $ 3 um, drawn equal to the r wire
ccw_r r vss {3*0.2f*sw_fox_cap}  $ 3 um, drawn equal to the dn wire

* Sense on the rising clock
* The tail opens on clk, a NAND3 and an inverter ahead of both inputs, so the first input to rise wins.
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail, twice the input pair for a fast start
xmind xd r tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clock side, wide for a fast decision
xminr xr dn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tap side, matches xmind
xmnd outd outr xd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ latch pair, half the input pair to keep the outputs light
xmnr outr outd xr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmnd
xmpd outd outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ latch pull-up, only holds the high side
xmpr outr outd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmpd
xmcd outd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ output precharge within a clock low phase
xmcr outr clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches xmcd

* Hold the decision
xma1 a outr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the sense amplifier
xma2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xma1
xma3 a outr sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, same width as the pull-up
xma4 sa b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xma3
xmb1 b outd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of xma1
xmb2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of xma2
xmb3 b outd sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of xma3
xmb4 sb a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of xma4

* Buffer the output, with a twin for balance
xmo1 early b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives one logic input
xmo2 early b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ twice xmo1 for mobility
xmo3 twin a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ copy of xmo1 so that both latch nodes see one load
xmo4 twin a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ copy of xmo2

.ends bbpd

* NAND injection multiplexer

* Logic inverter
.subckt inj_mux_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small control logic, twice the nmos
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
.ends inj_mux_inv

* Reference inverter, the first gate of the ring path release
.subckt inj_mux_ref_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30  $ four times the logic inverter, so the gate driver sees a sharp ref_n
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ six times the logic inverter, ref_n falls on the reference edge
.ends inj_mux_ref_inv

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

* Logic NAND4 for the injected flag, a next to the output
.subckt inj_mux_nand4 a b c d y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the flag has a whole frame
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as xmpa
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as xmpa
xmpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as xmpa
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ four-high stack, doubled
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmna
xmnc mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmna
xmnd mid3 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmna
.ends inj_mux_nand4

* Gate driver, y = not(stop or (window and ref_n))
.subckt inj_mux_gate window ref_n stop y vdd vss
xmpstop p1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.70 ps=15.70  $ static in the run, wide so the stack rises fast on the reference edge
xmpwin y window p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ holds gate high once the latch is reset, not timed
xmpref y ref_n p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ narrow, so osc still rises through the reference NAND3 before the ring path opens
xmnstop y stop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stop only, not timed
xmnwin y window n1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ wide, so gate is low by the reference edge even when a slow ring opens the window late
xmnref n1 ref_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ as xmnwin
.ends inj_mux_gate

* Release driver, y = not(stop or (window and (ref_n or tap)))
.subckt inj_mux_release window ref_n tap stop y vdd vss
xmpstop p1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.70 ps=15.70  $ static in the run, wide so the stack rises soon after the tap falls
xmpwin y window p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ holds release high once the latch is reset, not timed
xmptap p2 tap p1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three-high stack, kept narrow to keep the tap load
xmpref y ref_n p2 vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.70 ps=15.70  $ next to the output and wide, as xmpstop
xmnstop y stop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stop only, not timed
xmnwin y window n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ two-high stack
xmnref n1 ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as xmnwin
xmntap n1 tap vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as xmnwin
.ends inj_mux_release

* Window set, y = not(armed and (tap or (stop and free)))
.subckt inj_mux_set tap armed stop free y vdd vss
xmparm y armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the rise is not timed
xmptap y tap p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeps the tap load low
xmpstop p1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the rise is not timed
xmpfree p1 free vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the rise is not timed
xmntap y tap n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap next to the output, it starts the window
xmnstop y stop n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restart branch is not timed
xmnfree n2 free n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restart branch is not timed
xmnarm n1 armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high stack, as xmntap
.ends inj_mux_set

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
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=4.20 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98  $ pulls osc up against its share of the fine loads, balances the ring duty with the NAND3
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=4.20 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98  $ same as xmpa
xmna1 y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=2.10 l=0.15 ad=0.6090 as=0.6090 pd=4.78 ps=4.78  $ stack with a on top, takes osc to within 10% of vss at coarse 0
xmnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8_lvt w=2.10 l=0.15 ad=0.6090 as=0.6090 pd=4.78 ps=4.78  $ same as xmna1
xmnb2 y b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=2.10 l=0.15 ad=0.6090 as=0.6090 pd=4.78 ps=4.78  $ mirrored stack with b on top, so ring and ref see the same gate
xmna2 mid2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.10 l=0.15 ad=0.6090 as=0.6090 pd=4.78 ps=4.78  $ same as xmnb2
.ends inj_mux_out_nand2

.subckt inj_mux ring tap ref sel run out gate injected vdd vss

* Sense the ring edge at the ungated tap
xtap_inv tap tap_b vdd vss inj_mux_inv
xrun_inv run run_b vdd vss inj_mux_inv

* Reset the window once ref is high, the ring edge is in and the flag is set
* The reset waits for injected so that the flag is always set before the window closes. Gate does not wait for it.
xreset ref tap_b injected reset_b vdd vss inj_mux_nand3

* Arm while sel is high and the tap is low
* The tap rise that follows sets the window, so the window opens on the first tap rise after sel and never in the cycle that raised sel.
xarm_set sel tap_b arm_set_b vdd vss inj_mux_nand2
xarm arm_set_b arm_hold_b armed vdd vss inj_mux_nand2
xarm_hold armed hold_b arm_hold_b vdd vss inj_mux_nand2

* Window latch, set on the tap rise while armed
* While run is low the tap is low, so an armed latch alone sets the window and a restart waits for the reference edge.
xset tap armed run_b reset_b set_b vdd vss inj_mux_set
xwindow set_b hold_b window vdd vss inj_mux_nand2
xhold window reset_b hold_b vdd vss inj_mux_nand2

* Injected flag, set when the reference closes the window and cleared when the next one opens
xflag_set ref tap_b window run flag_set_b vdd vss inj_mux_nand4
xflag flag_set_b flag_b injected vdd vss inj_mux_nand2
xflag_b injected hold_b run flag_b vdd vss inj_mux_nand3

* Lattice gate, low in the window until the reference edge, or while stopped
* Gate does not wait for the tap. A late own edge then leaves the return NAND3 at
* its own time, and the ring node is low before the injected rise comes back round.
xref_inv ref ref_n vdd vss inj_mux_ref_inv
xgate window ref_n run_b gate vdd vss inj_mux_gate

* Reference path, shut once gate is high and the own edge is in
* The enable waits for the tap as well, so the ring path holds osc high before the reference path lets go.
xrelease window ref_n tap run_b release vdd vss inj_mux_release
xref_en gate release ref_en vdd vss inj_mux_nand2
xref ref ref_en run ref_b vdd vss inj_mux_ref_nand3

* Second-level NAND
xout ring ref_b out vdd vss inj_mux_out_nand2

* Wire loads
ccw_ring ring vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1 from the lattice NAND3
ccw_ref_b ref_b vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1, equal to ring
ccw_gate gate vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1 to the lattice NAND3
ccw_out out vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 2 to the line entry
.ends inj_mux

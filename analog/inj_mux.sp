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

* Gate driver, y = not(stop or (window and late_b and (ref_n or tap)))
.subckt inj_mux_gate window late_b ref_n tap stop y vdd vss
xmpstop p1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three-high stack on the reopening path, tripled
xmpwin y window p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ holds gate high once the latch is reset, not timed
xmplate y late_b p1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ the timeout raises gate through it, two-high stack, as wide as xmpref
xmpref p2 ref_n p1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three-high stack, as xmpstop
xmptap y tap p2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three-high stack, as xmpstop
xmnstop y stop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stop only, not timed
xmnwin y window n2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ the fall closes the ring path, three-high stack with xmnlate, widened
xmnlate n2 late_b n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same as xmnwin, high except after a timeout
xmnref n1 ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as before the timeout input, keeps the ref_n load
xmntap n1 tap vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as before the timeout input, keeps the tap load
.ends inj_mux_gate

* Window set, y = not(armed and open and (tap or (stop and free)))
.subckt inj_mux_set tap armed open stop free y vdd vss
xmparm y armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the rise is not timed
xmpopen y open vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the rise is not timed
xmptap y tap p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, keeps the tap load low
xmpstop p1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the rise is not timed
xmpfree p1 free vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the rise is not timed
xmntap y tap n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ tap next to the output, it starts the window
xmnstop y stop n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restart branch is not timed
xmnfree n2 free n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, restart branch is not timed
xmnarm n1 armed n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as before the open input, so the tap sees the same node below it
xmnopen n3 open vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ at the foot of the three-high stack, wider than xmnarm so the set is barely slower
.ends inj_mux_set

* Reference NAND3, a copy of the folded lattice return, y = not((a or d) and b and c)
* The timeout enters as a second reference input d, so a lost edge leaves through the reference path as an injected one would.
.subckt inj_mux_ref_nand3 a d b c y vdd vss
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to the lattice NAND3 so both paths match
xmpd y d p1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ in series with xmpa, the rise on a falling ref is not timed
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmpa
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmpa
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to the lattice NAND3
xmnd y d mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna, in parallel with it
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


* Minimum inverter for copies of timed nets
.subckt inj_mux_inv_min a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on the timed net
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
.ends inj_mux_inv_min

* Timeout inverter, its fall raises gate
.subckt inj_mux_late_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the rise is not timed
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ tripled, pulls the gate driver input low so the ring follows the reference path closely
.ends inj_mux_late_inv

* Window reset, y = not((a and b and c) or d)
.subckt inj_mux_reset a b c d y vdd vss
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ the ref load of the former NAND3
xmpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmpc p1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmpd y d p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ in series with the other three, doubled
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ tripled for the three-high stack
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ the timeout closes the window through it, not timed
.ends inj_mux_reset

* Window timer, late rises once a, b and c have been high together for the timeout
* A 2 kohm/square poly resistor sets most of the delay. Its negative temperature coefficient
* cancels its corner spread, so the timeout moves less across corners than a gate delay.
.subckt inj_mux_timer a b c late vdd vss
xmpa ramp a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ refills the ramp within a gate delay, so a short window leaves nothing behind
xmpb ramp b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmpc ramp c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xr ramp n1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.5  $ about 26 kohm, sets the timeout with the ramp capacitance
xmna n1 a n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ three-high switch, wide so the resistor sets the discharge
xmnb n2 b n3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnc n3 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmpsense late ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives the reference NAND input and the timeout inverter, and trips early on the falling ramp
xmnsense late ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the fall is not timed
.ends inj_mux_timer

.subckt inj_mux ring tap ref sel run out gate injected vdd vss

* Sense the ring edge at the ungated tap
xtap_inv tap tap_b vdd vss inj_mux_inv
xrun_inv run run_b vdd vss inj_mux_inv

* Copies of the tap and the reference for the window logic
* The tap copy hangs on tap_b, so the timer adds no load on tap. The reference copy adds one minimum inverter on ref and keeps ref_n, which raises gate, as light as before.
xtap_late tap_b tap_late vdd vss inj_mux_inv_min
xref_open ref ref_open vdd vss inj_mux_inv_min
xref_late ref_open ref_late vdd vss inj_mux_inv_min

* Reset the window once ref is high, the ring edge is in and the flag is set, or on a timeout
* The reset waits for injected so that the flag is always set before the window closes. Gate does not wait for it.
xreset ref tap_b injected late_copy reset_b vdd vss inj_mux_reset

* Arm while sel is high and the tap is low, unless injection is locked out
* The tap rise that follows sets the window, so the window opens on the first tap rise after sel and never in the cycle that raised sel.
xarm_set sel tap_b live arm_set_b vdd vss inj_mux_nand3
xarm arm_set_b arm_hold_b armed vdd vss inj_mux_nand2
xarm_hold armed hold_b live arm_hold_b vdd vss inj_mux_nand3

* Window latch, set on the tap rise while armed and ref is low
* While run is low the tap is low, so an armed latch alone sets the window and a restart waits for the reference edge.
xset tap armed ref_open run_b reset_b set_b vdd vss inj_mux_set
xwindow set_b hold_b window vdd vss inj_mux_nand2
xhold window reset_b hold_b vdd vss inj_mux_nand2

* Mark a window that has seen the tap high
* A restart window is set with the tap low and the mark clear, so it never times out.
xwindow_late hold_b window_late vdd vss inj_mux_inv_min
xseen_set window tap_late seen_set_b vdd vss inj_mux_nand2
xseen seen_set_b seen_hold_b seen vdd vss inj_mux_nand2
xseen_hold seen window_late run seen_hold_b vdd vss inj_mux_nand3

* Time out a marked window that the reference has not closed after the ring edge
* The ramp runs only while ref is low, so a reference edge refills it and the reset through the injected flag wins.
xtimer tap_b ref_open seen late vdd vss inj_mux_timer
xlate late late_b vdd vss inj_mux_late_inv
xlate_copy late_b late_copy vdd vss inj_mux_inv_min

* Skip a window whose tap rise finds ref already high
xskip armed tap_late ref_late hold_b skip_b vdd vss inj_mux_nand4

* Lock out arming after a timeout or a skip until the ring is stopped
* Either one is a lost reference, and a later window would open at a random phase of ref.
xlost late_b skip_b live lost vdd vss inj_mux_nand3
xlost_hold lost run live vdd vss inj_mux_nand2

* Injected flag, set when the reference closes the window and cleared when the next one opens or is skipped
* A skipped window never opens, so the skip clears the flag through the run input.
xrun_live_b run skip_b run_live_b vdd vss inj_mux_nand2
xrun_live run_live_b run_live vdd vss inj_mux_inv_min
xflag_set ref tap_b window run flag_set_b vdd vss inj_mux_nand4
xflag flag_set_b flag_b injected vdd vss inj_mux_nand2
xflag_b injected hold_b run_live flag_b vdd vss inj_mux_nand3

* Lattice gate, low in the window or while stopped
* Gate rises straight from ref and tap, or from the timer, ahead of the latch reset, so the ring path takes over before the latch follows.
xref_inv ref ref_n vdd vss inj_mux_inv
xgate window late_b ref_n tap run_b gate vdd vss inj_mux_gate

* Reference path, enabled from gate
* The enable follows gate through one inverter, so the ring path is back before the reference path shuts and osc stays high.
xref_en gate ref_en vdd vss inj_mux_inv
xref ref late ref_en run ref_b vdd vss inj_mux_ref_nand3

* Second-level NAND
xout ring ref_b out vdd vss inj_mux_out_nand2

* Wire loads
ccw_ring ring vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1 from the lattice NAND3
ccw_ref_b ref_b vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1, equal to ring
ccw_gate gate vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1 to the lattice NAND3
ccw_out out vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 2 to the line entry
.ends inj_mux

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

* Gate driver, y = not(stop or (window and (ref_n or tap)))
.subckt inj_mux_gate window ref_n tap stop y vdd vss
xmpstop p1 stop vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three-high stack on the reopening path, tripled
xmpwin y window p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ holds gate high once the latch is reset, not timed
xmpref p2 ref_n p1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three-high stack, as xmpstop
xmptap y tap p2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ three-high stack, as xmpstop
xmnstop y stop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stop only, not timed
xmnwin y window n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ the fall closes the ring path, two-high stack
xmnref n1 ref_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as xmnwin
xmntap n1 tap vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as xmnwin
.ends inj_mux_gate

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
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to the lattice NAND3, so ref_b and ring have the same edges
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmpa
xmpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmpa
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ equal to the lattice NAND3, the detector holds a copy
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
.ends inj_mux_ref_nand3

* Output NAND2 with both inputs on equal footing
.subckt inj_mux_out_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98  $ swings osc rail to rail with the whole fine load at coarse 0
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98  $ same as xmpa
xmna1 y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ stack with a on top, sized with xmpa for a duty near 50%
xmnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ same as xmna1
xmnb2 y b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ mirrored stack with b on top, so ring and ref see the same gate
xmna2 mid2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ same as xmnb2
.ends inj_mux_out_nand2

* Window reset, y = not((a and b and c) or d)
.subckt inj_mux_reset a b c d y vdd vss
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small control logic
xmpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmpc p1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmpd y d p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ in series with the other three, doubled
xmna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ tripled for the three-high stack
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ same as xmna
xmnd y d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10  $ as xmna, the timeout closes the window through it
.ends inj_mux_reset

* Window timeout, late rises once a, b and c have been low together for about 230 ps at tt
.subckt inj_mux_timer a b c late late_b vdd vss
xmpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ three-high charging stack, its weak pull-up sets the timeout
xmpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmpc ramp c p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmpa
xmna ramp a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ empties the ramp within a gate delay, so a short window leaves nothing behind
xmnb ramp b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmna
xmnc ramp c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmna
xsense ramp late_b vdd vss inj_mux_inv
xlate late_b late vdd vss inj_mux_inv
.ends inj_mux_timer

* Tap load, the gates of the output NAND2 as seen from the ring input, less the tap logic and the detector
* The load on the reference copy in the detector is drawn the same way, so the errors of the two copies cancel.
.subckt inj_mux_tap_load a vdd vss
xmp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18  $ output NAND2 pull-up, plus the ring_b inverter, less the tap gates and the detector
xmn1 vss a vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ one of the two stack devices on the ring input
xmn2 vss a vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ the other
.ends inj_mux_tap_load

* Release of the reference path, y = not(b and (a1 or a2))
.subckt inj_mux_release a1 a2 b y vdd vss
xmpa1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ two-high stack, doubled
xmpa2 y a2 p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ same as xmpa1
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small control logic
xmna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the two-high stack
xmna2 y a2 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmna1
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as xmna1
.ends inj_mux_release

.subckt inj_mux ring tap ref sel run out gate injected vdd vss

* Sense the ring edge at the ungated tap
* The tap carries the gate load of the output NAND2, so it falls with ring and the detector sees the ring's own edge.
xtap_inv tap tap_b vdd vss inj_mux_inv
xtap_load tap vdd vss inj_mux_tap_load
xrun_inv run run_b vdd vss inj_mux_inv

* Reset the window once ref is high, the ring edge is in and the flag is set, or on a timeout
* The reset waits for injected so that the flag is always set before the window closes. Gate does not wait for it.
xreset ref tap_b injected late reset_b vdd vss inj_mux_reset

* Arm while sel is high and the tap is low
* The tap rise that follows sets the window, so the window opens on the first tap rise after sel and never in the cycle that raised sel.
xarm_set sel tap_b live arm_set_b vdd vss inj_mux_nand3
xarm arm_set_b arm_hold_b armed vdd vss inj_mux_nand2
xarm_hold armed hold_b arm_hold_b vdd vss inj_mux_nand2

* Window latch, set on the tap rise while armed
* While run is low the tap is low, so an armed latch alone sets the window and a restart waits for the reference edge.
xset tap armed run_b reset_b set_b vdd vss inj_mux_set
xwindow set_b hold_b window vdd vss inj_mux_nand2
xhold window reset_b hold_b vdd vss inj_mux_nand2

* Mark a window that has seen the tap high, so a restart never times out
* Stopping the ring clears the mark, whatever state the latches powered up in.
* Copies of the window and the tap are taken one gate later to keep the load off the timed nets.
xtap_delay tap_b tap_late vdd vss inj_mux_inv
xwindow_delay hold_b window_late vdd vss inj_mux_inv
xseen_set window_late tap_late seen_set_b vdd vss inj_mux_nand2
xseen seen_set_b seen_hold_b seen vdd vss inj_mux_nand2
xseen_hold seen window_late run seen_hold_b vdd vss inj_mux_nand3

* Time out a window that the reference has not closed
* The ramp runs only while ref is low, so a reference edge empties it within one gate and
* the slower reset through the injected flag can never race it.
xtimer tap ref seen_hold_b late late_b vdd vss inj_mux_timer

* Lock out arming after a timeout until the ring is stopped
xlost late_b live lost vdd vss inj_mux_nand2
xlost_hold lost run live vdd vss inj_mux_nand2

* Injected flag, set when the reference closes the window and cleared when the next one opens
xflag_set ref tap_b window run flag_set_b vdd vss inj_mux_nand4
xflag flag_set_b flag_b injected vdd vss inj_mux_nand2
xflag_b injected hold_b run flag_b vdd vss inj_mux_nand3

* Lattice gate, low in the window or while stopped
* Gate rises straight from ref and tap, ahead of the latch reset, so the ring path takes over before the injected edge reaches the lattice.
xref_inv ref ref_n vdd vss inj_mux_inv
xgate window ref_n tap run_b gate vdd vss inj_mux_gate

* Reference path, enabled while gate is low and held until ring has fallen or the tap has risen
* The hold keeps ref_b low until the ring path is back, so osc stays high after a late reference edge.
* At coarse 0 the line answers the injected edge before ring has fallen, and the tap rise then ends the hold.
xref_ring_b ring ring_b vdd vss inj_mux_inv
xref_release ring_b tap gate release_b vdd vss inj_mux_release
xref_en gate ref_hold_b ref_en vdd vss inj_mux_nand2
xref_hold ref_en release_b ref_hold_b vdd vss inj_mux_nand2
xref ref ref_en run ref_b vdd vss inj_mux_ref_nand3

* Second-level NAND
xout ring ref_b out vdd vss inj_mux_out_nand2

* Wire loads
ccw_ring ring vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1 from the lattice NAND3
ccw_ref_b ref_b vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 1, equal to ring
ccw_gate gate vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1 to the lattice NAND3
ccw_out out vss {10*0.2f*sw_fox_cap}  $ 10 um of metal 2 to the line entry
.ends inj_mux

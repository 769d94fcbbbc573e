* Split fine loads

* A fine unit is one minimum low-Vt nmos switch whose far drain floats, because a
* full-swing node turns even this into about 2 ps of period at tt. The units
* alternate between ring and osc, and each segment puts 9 units on ring and 7 on
* osc. A unit on osc slows the osc rise, which sets the low time, and one on ring
* slows the ring rise, which sets the high time, and a unit on osc moves the
* period about 1.3 times as much. The tap carries a copy of the ring share.

* One unit
.subckt fine_stage_unit node f vss
xswitch node f open vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, its channel and far drain are the load
.ends fine_stage_unit

* Seven units of a segment
.subckt fine_stage_seven node f vdd vss
xswitch node f open vss sky130_fd_pr__nfet_01v8_lvt w=1.17 l=0.15 ad=0.3393 as=0.3393 pd=2.92 ps=2.92  $ narrower than seven units to keep the off drain small
xcap open vdd open vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=0.15 ad=0.3857 as=0.3857 pd=3.24 ps=3.24  $ gate high like the switch channel, makes up the load of seven units
.ends fine_stage_seven

* Nine units of a segment
.subckt fine_stage_nine node f vdd vss
xswitch node f open vss sky130_fd_pr__nfet_01v8_lvt w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.60 ps=3.60  $ as fine_stage_seven, 9/7 of the width
xcap open vdd open vss sky130_fd_pr__nfet_01v8_lvt w=1.71 l=0.15 ad=0.4959 as=0.4959 pd=4.00 ps=4.00  $ as fine_stage_seven, 9/7 of the width
.ends fine_stage_nine

.subckt fine_stage osc ring tap f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 vdd vss

* Units
xunit0_ring ring f0 vss fine_stage_unit
xunit0_tap tap f0 vss fine_stage_unit
xunit1_osc osc f1 vss fine_stage_unit
xunit2_ring ring f2 vss fine_stage_unit
xunit2_tap tap f2 vss fine_stage_unit
xunit3_osc osc f3 vss fine_stage_unit
xunit4_ring ring f4 vss fine_stage_unit
xunit4_tap tap f4 vss fine_stage_unit
xunit5_osc osc f5 vss fine_stage_unit
xunit6_ring ring f6 vss fine_stage_unit
xunit6_tap tap f6 vss fine_stage_unit
xunit7_osc osc f7 vss fine_stage_unit
xunit8_ring ring f8 vss fine_stage_unit
xunit8_tap tap f8 vss fine_stage_unit
xunit9_osc osc f9 vss fine_stage_unit
xunit10_ring ring f10 vss fine_stage_unit
xunit10_tap tap f10 vss fine_stage_unit
xunit11_osc osc f11 vss fine_stage_unit
xunit12_ring ring f12 vss fine_stage_unit
xunit12_tap tap f12 vss fine_stage_unit
xunit13_osc osc f13 vss fine_stage_unit
xunit14_ring ring f14 vss fine_stage_unit
xunit14_tap tap f14 vss fine_stage_unit

* Segments
xsegment0_osc osc f15 vdd vss fine_stage_seven
xsegment0_ring ring f15 vdd vss fine_stage_nine
xsegment0_tap tap f15 vdd vss fine_stage_nine
xsegment1_osc osc f16 vdd vss fine_stage_seven
xsegment1_ring ring f16 vdd vss fine_stage_nine
xsegment1_tap tap f16 vdd vss fine_stage_nine
xsegment2_osc osc f17 vdd vss fine_stage_seven
xsegment2_ring ring f17 vdd vss fine_stage_nine
xsegment2_tap tap f17 vdd vss fine_stage_nine
xsegment3_osc osc f18 vdd vss fine_stage_seven
xsegment3_ring ring f18 vdd vss fine_stage_nine
xsegment3_tap tap f18 vdd vss fine_stage_nine
xsegment4_osc osc f19 vdd vss fine_stage_seven
xsegment4_ring ring f19 vdd vss fine_stage_nine
xsegment4_tap tap f19 vdd vss fine_stage_nine
xsegment5_osc osc f20 vdd vss fine_stage_seven
xsegment5_ring ring f20 vdd vss fine_stage_nine
xsegment5_tap tap f20 vdd vss fine_stage_nine
xsegment6_osc osc f21 vdd vss fine_stage_seven
xsegment6_ring ring f21 vdd vss fine_stage_nine
xsegment6_tap tap f21 vdd vss fine_stage_nine
xsegment7_osc osc f22 vdd vss fine_stage_seven
xsegment7_ring ring f22 vdd vss fine_stage_nine
xsegment7_tap tap f22 vdd vss fine_stage_nine
xsegment8_osc osc f23 vdd vss fine_stage_seven
xsegment8_ring ring f23 vdd vss fine_stage_nine
xsegment8_tap tap f23 vdd vss fine_stage_nine
xsegment9_osc osc f24 vdd vss fine_stage_seven
xsegment9_ring ring f24 vdd vss fine_stage_nine
xsegment9_tap tap f24 vdd vss fine_stage_nine
xsegment10_osc osc f25 vdd vss fine_stage_seven
xsegment10_ring ring f25 vdd vss fine_stage_nine
xsegment10_tap tap f25 vdd vss fine_stage_nine
xsegment11_osc osc f26 vdd vss fine_stage_seven
xsegment11_ring ring f26 vdd vss fine_stage_nine
xsegment11_tap tap f26 vdd vss fine_stage_nine
xsegment12_osc osc f27 vdd vss fine_stage_seven
xsegment12_ring ring f27 vdd vss fine_stage_nine
xsegment12_tap tap f27 vdd vss fine_stage_nine
xsegment13_osc osc f28 vdd vss fine_stage_seven
xsegment13_ring ring f28 vdd vss fine_stage_nine
xsegment13_tap tap f28 vdd vss fine_stage_nine
xsegment14_osc osc f29 vdd vss fine_stage_seven
xsegment14_ring ring f29 vdd vss fine_stage_nine
xsegment14_tap tap f29 vdd vss fine_stage_nine

* Wire loads
ccw_osc osc vss {40*0.2f*sw_fox_cap}  $ 40 um of metal 2 along the array
ccw_ring ring vss {40*0.2f*sw_fox_cap}  $ 40 um of metal 2 along the array
ccw_tap tap vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1, the tap copy sits by the tap NAND3
.ends fine_stage

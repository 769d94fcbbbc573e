* Split fine loads

* A fine unit is one minimum low-Vt nmos switch whose far drain floats, because a
* full-swing node turns even this into about 2 ps of period at tt. Most of the load
* sits on osc, which the multiplexer's wide output NAND2 drives, and a small share
* sits on ring, so that the return NAND3 can pull ring low after an injected osc
* rise before x0 falls and turns ring back. Each segment puts 10 units on
* osc and 6 on ring, and 12 of the 15 single units sit on osc. A unit on osc is 1.2
* times the ring unit, because the output NAND2 drives osc harder than the NAND3
* drives ring. The tap carries a copy of the ring share.

* One unit
.subckt fine_stage_unit node f vss
xswitch node f open vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, its channel and far drain are the load
.ends fine_stage_unit

* One unit on osc
.subckt fine_stage_unit_osc node f vss
xswitch node f open vss sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15 ad=0.1450 as=0.1450 pd=1.58 ps=1.58  $ 1.2 times the ring unit, keeps the fine range above 1.34 coarse steps
.ends fine_stage_unit_osc

* Ten units of a segment
.subckt fine_stage_ten node f vdd vss
xswitch node f open vss sky130_fd_pr__nfet_01v8_lvt w=2.00 l=0.15 ad=0.5800 as=0.5800 pd=4.58 ps=4.58  $ narrower than ten osc units to keep the off drain small
xcap open vdd open vss sky130_fd_pr__nfet_01v8_lvt w=2.28 l=0.15 ad=0.6612 as=0.6612 pd=5.14 ps=5.14  $ gate high like the switch channel, makes up the load of ten osc units
.ends fine_stage_ten

* Six units of a segment
.subckt fine_stage_six node f vdd vss
xswitch node f open vss sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58  $ narrower than six units to keep the off drain small
xcap open vdd open vss sky130_fd_pr__nfet_01v8_lvt w=1.14 l=0.15 ad=0.3306 as=0.3306 pd=2.86 ps=2.86  $ gate high like the switch channel, makes up the load of six units
.ends fine_stage_six

.subckt fine_stage osc ring tap f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 vdd vss

* Units
xunit0_ring ring f0 vss fine_stage_unit
xunit0_tap tap f0 vss fine_stage_unit
xunit1_osc osc f1 vss fine_stage_unit_osc
xunit2_osc osc f2 vss fine_stage_unit_osc
xunit3_osc osc f3 vss fine_stage_unit_osc
xunit4_osc osc f4 vss fine_stage_unit_osc
xunit5_ring ring f5 vss fine_stage_unit
xunit5_tap tap f5 vss fine_stage_unit
xunit6_osc osc f6 vss fine_stage_unit_osc
xunit7_osc osc f7 vss fine_stage_unit_osc
xunit8_osc osc f8 vss fine_stage_unit_osc
xunit9_osc osc f9 vss fine_stage_unit_osc
xunit10_ring ring f10 vss fine_stage_unit
xunit10_tap tap f10 vss fine_stage_unit
xunit11_osc osc f11 vss fine_stage_unit_osc
xunit12_osc osc f12 vss fine_stage_unit_osc
xunit13_osc osc f13 vss fine_stage_unit_osc
xunit14_osc osc f14 vss fine_stage_unit_osc

* Segments
xsegment0_osc osc f15 vdd vss fine_stage_ten
xsegment0_ring ring f15 vdd vss fine_stage_six
xsegment0_tap tap f15 vdd vss fine_stage_six
xsegment1_osc osc f16 vdd vss fine_stage_ten
xsegment1_ring ring f16 vdd vss fine_stage_six
xsegment1_tap tap f16 vdd vss fine_stage_six
xsegment2_osc osc f17 vdd vss fine_stage_ten
xsegment2_ring ring f17 vdd vss fine_stage_six
xsegment2_tap tap f17 vdd vss fine_stage_six
xsegment3_osc osc f18 vdd vss fine_stage_ten
xsegment3_ring ring f18 vdd vss fine_stage_six
xsegment3_tap tap f18 vdd vss fine_stage_six
xsegment4_osc osc f19 vdd vss fine_stage_ten
xsegment4_ring ring f19 vdd vss fine_stage_six
xsegment4_tap tap f19 vdd vss fine_stage_six
xsegment5_osc osc f20 vdd vss fine_stage_ten
xsegment5_ring ring f20 vdd vss fine_stage_six
xsegment5_tap tap f20 vdd vss fine_stage_six
xsegment6_osc osc f21 vdd vss fine_stage_ten
xsegment6_ring ring f21 vdd vss fine_stage_six
xsegment6_tap tap f21 vdd vss fine_stage_six
xsegment7_osc osc f22 vdd vss fine_stage_ten
xsegment7_ring ring f22 vdd vss fine_stage_six
xsegment7_tap tap f22 vdd vss fine_stage_six
xsegment8_osc osc f23 vdd vss fine_stage_ten
xsegment8_ring ring f23 vdd vss fine_stage_six
xsegment8_tap tap f23 vdd vss fine_stage_six
xsegment9_osc osc f24 vdd vss fine_stage_ten
xsegment9_ring ring f24 vdd vss fine_stage_six
xsegment9_tap tap f24 vdd vss fine_stage_six
xsegment10_osc osc f25 vdd vss fine_stage_ten
xsegment10_ring ring f25 vdd vss fine_stage_six
xsegment10_tap tap f25 vdd vss fine_stage_six
xsegment11_osc osc f26 vdd vss fine_stage_ten
xsegment11_ring ring f26 vdd vss fine_stage_six
xsegment11_tap tap f26 vdd vss fine_stage_six
xsegment12_osc osc f27 vdd vss fine_stage_ten
xsegment12_ring ring f27 vdd vss fine_stage_six
xsegment12_tap tap f27 vdd vss fine_stage_six
xsegment13_osc osc f28 vdd vss fine_stage_ten
xsegment13_ring ring f28 vdd vss fine_stage_six
xsegment13_tap tap f28 vdd vss fine_stage_six
xsegment14_osc osc f29 vdd vss fine_stage_ten
xsegment14_ring ring f29 vdd vss fine_stage_six
xsegment14_tap tap f29 vdd vss fine_stage_six
.ends fine_stage

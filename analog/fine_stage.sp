* Switched MOS capacitor fine loads

* Each load is an nmos and a pmos capacitor on one node behind a transmission
* gate. The gate passes the whole swing at every corner, so the load follows
* osc on both edges instead of losing one edge near a switch threshold.

* One fine unit
.subckt fine_stage_unit node f vdd vss

* Invert the bit for the pmos switch
xmp_bit f_b f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one static gate
xmn_bit f_b f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one static gate

* Transmission gate
xswitch_n node f store vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width keeps the open drain on osc small
xswitch_p node f_b store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, the nmos and the capacitors set the edge balance

* Capacitor pair
xcap_n vss store vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long, for a fine range of 1.4 coarse steps at ss_hot
xcap_p vdd store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ equal to xcap_n
.ends fine_stage_unit

* Sixteen fine units as wide single-finger devices
.subckt fine_stage_segment node f vdd vss

* Invert the bit for the pmos switch
xmp_bit f_b f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one static gate
xmn_bit f_b f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one static gate

* Transmission gate
xswitch_n node f store vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 16 units
xswitch_p node f_b store vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ 16 units

* Capacitor pair
xcap_n vss store vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 ad=3.898 as=3.898 pd=27.46 ps=27.46  $ 16 units
xcap_p vdd store vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.5 ad=3.898 as=3.898 pd=27.46 ps=27.46  $ 16 units
.ends fine_stage_segment

.subckt fine_stage node f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 vdd vss

* Unit loads
xunit0 node f0 vdd vss fine_stage_unit
xunit1 node f1 vdd vss fine_stage_unit
xunit2 node f2 vdd vss fine_stage_unit
xunit3 node f3 vdd vss fine_stage_unit
xunit4 node f4 vdd vss fine_stage_unit
xunit5 node f5 vdd vss fine_stage_unit
xunit6 node f6 vdd vss fine_stage_unit
xunit7 node f7 vdd vss fine_stage_unit
xunit8 node f8 vdd vss fine_stage_unit
xunit9 node f9 vdd vss fine_stage_unit
xunit10 node f10 vdd vss fine_stage_unit
xunit11 node f11 vdd vss fine_stage_unit
xunit12 node f12 vdd vss fine_stage_unit
xunit13 node f13 vdd vss fine_stage_unit
xunit14 node f14 vdd vss fine_stage_unit

* Segment loads
xsegment0 node f15 vdd vss fine_stage_segment
xsegment1 node f16 vdd vss fine_stage_segment
xsegment2 node f17 vdd vss fine_stage_segment
xsegment3 node f18 vdd vss fine_stage_segment
xsegment4 node f19 vdd vss fine_stage_segment
xsegment5 node f20 vdd vss fine_stage_segment
xsegment6 node f21 vdd vss fine_stage_segment
xsegment7 node f22 vdd vss fine_stage_segment
xsegment8 node f23 vdd vss fine_stage_segment
xsegment9 node f24 vdd vss fine_stage_segment
xsegment10 node f25 vdd vss fine_stage_segment
xsegment11 node f26 vdd vss fine_stage_segment
xsegment12 node f27 vdd vss fine_stage_segment
xsegment13 node f28 vdd vss fine_stage_segment
xsegment14 node f29 vdd vss fine_stage_segment

* Wire load
ccw_node node vss {40*0.2f*sw_fox_cap}  $ 40 um of metal 2 along the load array
.ends fine_stage

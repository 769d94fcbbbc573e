* Switched MOS capacitor fine loads

* Each load has an nmos-switched nmos capacitor and a pmos-switched pmos
* capacitor. Each half loads one edge over more of its swing than the other,
* and together they load both edges alike, which keeps the ring duty near 50%.

* One fine unit
.subckt fine_stage_unit node f vdd vss

* Invert the bit for the pmos half
xmp_bit f_b f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one static gate
xmn_bit f_b f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one static gate

* Load mostly the rising edge
xswitch_n node f low vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low Vt passes the node up to about 1.4 V, minimum width keeps the open drain small
xcap_n vss low vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ half of the load, inverted above about 0.5 V

* Load mostly the falling edge
xswitch_p node f_b high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirrors xswitch_n
xcap_p vdd high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ other half of the load, inverted below about 1.3 V
.ends fine_stage_unit

* Sixteen fine units as wide single-finger devices
.subckt fine_stage_segment node f vdd vss

* Invert the bit for the pmos half
xmp_bit f_b f vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one static gate
xmn_bit f_b f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives one static gate

* Load mostly the rising edge
xswitch_n node f low vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ low Vt passes the node up to about 1.4 V (16 units)
xcap_n vss low vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.2 ad=3.898 as=3.898 pd=27.46 ps=27.46  $ half of the load (16 units), inverted above about 0.5 V

* Load mostly the falling edge
xswitch_p node f_b high vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02  $ mirrors xswitch_n (16 units)
xcap_p vdd high vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.2 ad=3.898 as=3.898 pd=27.46 ps=27.46  $ other half of the load (16 units), inverted below about 1.3 V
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

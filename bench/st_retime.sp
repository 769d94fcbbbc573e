* st_retime testbench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param period=1.25n
.param tclk=4n
.include ../analog/st_retime.sp
.option method=trap

* Name the supply net apart from the vdd parameter, because ngspice 45 turns an
* instance node into {vdd} when the instance line has more than about 100 nodes.
vsupply vpwr 0 {vdd}
vss vss 0 0

* Lattice control gate: two NAND inputs (element and its dummy)
.subckt load_lattice in vdd vss
xn1 vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 vdd in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 vdd in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
ccw_in in vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to the lattice
.ends

* Fine unit switch gate
.subckt load_unit in vss
xn1 vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ccw_in in vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to the fine stage
.ends

* Fine segment switch gate, 16 units drawn as one device
.subckt load_segment in vss
xn1 vss in vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
ccw_in in vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to the fine stage
.ends

* Ring clock from kit inverters, stopped low until tclk
vclk clk_src 0 pulse(0 {vdd} {tclk} 40p 40p {period/2-40p} {period})
xclk1 clk_src vss vss vpwr vpwr clk_mid sky130_fd_sc_hd__inv_2
xclk2 clk_mid vss vss vpwr vpwr clk sky130_fd_sc_hd__inv_4

* Load strobe in count 4 of every frame, as div8 gives it
vld ld_src 0 pulse(0 {vdd} {tclk+4*period+100p} 50p 50p {period-50p} {8*period})
xld1 ld_src vss vss vpwr vpwr ld_b sky130_fd_sc_hd__inv_1
xld2 ld_b vss vss vpwr vpwr ld sky130_fd_sc_hd__inv_2

* Reset, request and code, inverted by their kit drivers
* req is low in the first frame and high in the second. In the third frame the code returns to the preset with req low.
vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
vreq req_src 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd})
vcode1 code1_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0 22n 0 22.05n {vdd})
vcode0 code0_src 0 pwl(0 0 6n 0 6.05n {vdd} 22n {vdd} 22.05n 0)
xrst rst_src vss vss vpwr vpwr rst_n sky130_fd_sc_hd__inv_1
xreq req_src vss vss vpwr vpwr req sky130_fd_sc_hd__inv_1

* Drive every code bit with its preset value, then with its complement
xd0 code1_src vss vss vpwr vpwr d0 sky130_fd_sc_hd__inv_1
xd1 code1_src vss vss vpwr vpwr d1 sky130_fd_sc_hd__inv_1
xd2 code1_src vss vss vpwr vpwr d2 sky130_fd_sc_hd__inv_1
xd3 code1_src vss vss vpwr vpwr d3 sky130_fd_sc_hd__inv_1
xd4 code1_src vss vss vpwr vpwr d4 sky130_fd_sc_hd__inv_1
xd5 code1_src vss vss vpwr vpwr d5 sky130_fd_sc_hd__inv_1
xd6 code1_src vss vss vpwr vpwr d6 sky130_fd_sc_hd__inv_1
xd7 code1_src vss vss vpwr vpwr d7 sky130_fd_sc_hd__inv_1
xd8 code0_src vss vss vpwr vpwr d8 sky130_fd_sc_hd__inv_1
xd9 code0_src vss vss vpwr vpwr d9 sky130_fd_sc_hd__inv_1
xd10 code0_src vss vss vpwr vpwr d10 sky130_fd_sc_hd__inv_1
xd11 code0_src vss vss vpwr vpwr d11 sky130_fd_sc_hd__inv_1
xd12 code0_src vss vss vpwr vpwr d12 sky130_fd_sc_hd__inv_1
xd13 code0_src vss vss vpwr vpwr d13 sky130_fd_sc_hd__inv_1
xd14 code0_src vss vss vpwr vpwr d14 sky130_fd_sc_hd__inv_1
xd15 code0_src vss vss vpwr vpwr d15 sky130_fd_sc_hd__inv_1
xd16 code0_src vss vss vpwr vpwr d16 sky130_fd_sc_hd__inv_1
xd17 code0_src vss vss vpwr vpwr d17 sky130_fd_sc_hd__inv_1
xd18 code0_src vss vss vpwr vpwr d18 sky130_fd_sc_hd__inv_1
xd19 code0_src vss vss vpwr vpwr d19 sky130_fd_sc_hd__inv_1
xd20 code0_src vss vss vpwr vpwr d20 sky130_fd_sc_hd__inv_1
xd21 code0_src vss vss vpwr vpwr d21 sky130_fd_sc_hd__inv_1
xd22 code0_src vss vss vpwr vpwr d22 sky130_fd_sc_hd__inv_1
xd23 code0_src vss vss vpwr vpwr d23 sky130_fd_sc_hd__inv_1
xd24 code1_src vss vss vpwr vpwr d24 sky130_fd_sc_hd__inv_1
xd25 code0_src vss vss vpwr vpwr d25 sky130_fd_sc_hd__inv_1
xd26 code1_src vss vss vpwr vpwr d26 sky130_fd_sc_hd__inv_1
xd27 code1_src vss vss vpwr vpwr d27 sky130_fd_sc_hd__inv_1
xd28 code1_src vss vss vpwr vpwr d28 sky130_fd_sc_hd__inv_1
xd29 code1_src vss vss vpwr vpwr d29 sky130_fd_sc_hd__inv_1
xd30 code1_src vss vss vpwr vpwr d30 sky130_fd_sc_hd__inv_1
xd31 code1_src vss vss vpwr vpwr d31 sky130_fd_sc_hd__inv_1
xd32 code1_src vss vss vpwr vpwr d32 sky130_fd_sc_hd__inv_1
xd33 code1_src vss vss vpwr vpwr d33 sky130_fd_sc_hd__inv_1
xd34 code1_src vss vss vpwr vpwr d34 sky130_fd_sc_hd__inv_1
xd35 code1_src vss vss vpwr vpwr d35 sky130_fd_sc_hd__inv_1
xd36 code1_src vss vss vpwr vpwr d36 sky130_fd_sc_hd__inv_1
xd37 code1_src vss vss vpwr vpwr d37 sky130_fd_sc_hd__inv_1
xd38 code1_src vss vss vpwr vpwr d38 sky130_fd_sc_hd__inv_1
xd39 code1_src vss vss vpwr vpwr d39 sky130_fd_sc_hd__inv_1
xd40 code1_src vss vss vpwr vpwr d40 sky130_fd_sc_hd__inv_1
xd41 code1_src vss vss vpwr vpwr d41 sky130_fd_sc_hd__inv_1
xd42 code1_src vss vss vpwr vpwr d42 sky130_fd_sc_hd__inv_1
xd43 code1_src vss vss vpwr vpwr d43 sky130_fd_sc_hd__inv_1
xd44 code1_src vss vss vpwr vpwr d44 sky130_fd_sc_hd__inv_1
xd45 code1_src vss vss vpwr vpwr d45 sky130_fd_sc_hd__inv_1
xd46 code1_src vss vss vpwr vpwr d46 sky130_fd_sc_hd__inv_1
xd47 code0_src vss vss vpwr vpwr d47 sky130_fd_sc_hd__inv_1
xd48 code0_src vss vss vpwr vpwr d48 sky130_fd_sc_hd__inv_1
xd49 code0_src vss vss vpwr vpwr d49 sky130_fd_sc_hd__inv_1
xd50 code0_src vss vss vpwr vpwr d50 sky130_fd_sc_hd__inv_1
xd51 code0_src vss vss vpwr vpwr d51 sky130_fd_sc_hd__inv_1
xd52 code0_src vss vss vpwr vpwr d52 sky130_fd_sc_hd__inv_1
xd53 code0_src vss vss vpwr vpwr d53 sky130_fd_sc_hd__inv_1
xd54 code0_src vss vss vpwr vpwr d54 sky130_fd_sc_hd__inv_1
xd55 code1_src vss vss vpwr vpwr d55 sky130_fd_sc_hd__inv_1
xd56 code1_src vss vss vpwr vpwr d56 sky130_fd_sc_hd__inv_1
xd57 code1_src vss vss vpwr vpwr d57 sky130_fd_sc_hd__inv_1
xd58 code1_src vss vss vpwr vpwr d58 sky130_fd_sc_hd__inv_1
xd59 code1_src vss vss vpwr vpwr d59 sky130_fd_sc_hd__inv_1
xd60 code1_src vss vss vpwr vpwr d60 sky130_fd_sc_hd__inv_1
xd61 code1_src vss vss vpwr vpwr d61 sky130_fd_sc_hd__inv_1

xdut clk ld req rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 q0 q1
+ q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33
+ q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61
+ vpwr vss st_retime

* Load each output with its lattice or fine gate
xl0 q0 vpwr vss load_lattice
xl1 q1 vpwr vss load_lattice
xl2 q2 vpwr vss load_lattice
xl3 q3 vpwr vss load_lattice
xl4 q4 vpwr vss load_lattice
xl5 q5 vpwr vss load_lattice
xl6 q6 vpwr vss load_lattice
xl7 q7 vpwr vss load_lattice
xl8 q8 vpwr vss load_lattice
xl9 q9 vpwr vss load_lattice
xl10 q10 vpwr vss load_lattice
xl11 q11 vpwr vss load_lattice
xl12 q12 vpwr vss load_lattice
xl13 q13 vpwr vss load_lattice
xl14 q14 vpwr vss load_lattice
xl15 q15 vpwr vss load_lattice
xl16 q16 vpwr vss load_lattice
xl17 q17 vpwr vss load_lattice
xl18 q18 vpwr vss load_lattice
xl19 q19 vpwr vss load_lattice
xl20 q20 vpwr vss load_lattice
xl21 q21 vpwr vss load_lattice
xl22 q22 vpwr vss load_lattice
xl23 q23 vpwr vss load_lattice
xl24 q24 vpwr vss load_lattice
xl25 q25 vpwr vss load_lattice
xl26 q26 vpwr vss load_lattice
xl27 q27 vpwr vss load_lattice
xl28 q28 vpwr vss load_lattice
xl29 q29 vpwr vss load_lattice
xl30 q30 vpwr vss load_lattice
xl31 q31 vpwr vss load_lattice
xl32 q32 vss load_unit
xl33 q33 vss load_unit
xl34 q34 vss load_unit
xl35 q35 vss load_unit
xl36 q36 vss load_unit
xl37 q37 vss load_unit
xl38 q38 vss load_unit
xl39 q39 vss load_unit
xl40 q40 vss load_unit
xl41 q41 vss load_unit
xl42 q42 vss load_unit
xl43 q43 vss load_unit
xl44 q44 vss load_unit
xl45 q45 vss load_unit
xl46 q46 vss load_unit
xl47 q47 vss load_segment
xl48 q48 vss load_segment
xl49 q49 vss load_segment
xl50 q50 vss load_segment
xl51 q51 vss load_segment
xl52 q52 vss load_segment
xl53 q53 vss load_segment
xl54 q54 vss load_segment
xl55 q55 vss load_segment
xl56 q56 vss load_segment
xl57 q57 vss load_segment
xl58 q58 vss load_segment
xl59 q59 vss load_segment
xl60 q60 vss load_segment
xl61 q61 vss load_segment

* Start from an illegal code: every bit set, so element 0 is past-turn
.ic v(xdut.xbit0.s)=0 v(xdut.xbit1.s)=0 v(xdut.xbit2.s)=0 v(xdut.xbit3.s)=0 v(xdut.xbit4.s)=0 v(xdut.xbit5.s)=0 v(xdut.xbit6.s)=0 v(xdut.xbit7.s)=0
.ic v(xdut.xbit8.s)=0 v(xdut.xbit9.s)=0 v(xdut.xbit10.s)=0 v(xdut.xbit11.s)=0 v(xdut.xbit12.s)=0 v(xdut.xbit13.s)=0 v(xdut.xbit14.s)=0 v(xdut.xbit15.s)=0
.ic v(xdut.xbit16.s)=0 v(xdut.xbit17.s)=0 v(xdut.xbit18.s)=0 v(xdut.xbit19.s)=0 v(xdut.xbit20.s)=0 v(xdut.xbit21.s)=0 v(xdut.xbit22.s)=0 v(xdut.xbit23.s)=0
.ic v(xdut.xbit24.s)=0 v(xdut.xbit25.s)=0 v(xdut.xbit26.s)=0 v(xdut.xbit27.s)=0 v(xdut.xbit28.s)=0 v(xdut.xbit29.s)=0 v(xdut.xbit30.s)=0 v(xdut.xbit31.s)=0
.ic v(xdut.xbit32.s)=0 v(xdut.xbit33.s)=0 v(xdut.xbit34.s)=0 v(xdut.xbit35.s)=0 v(xdut.xbit36.s)=0 v(xdut.xbit37.s)=0 v(xdut.xbit38.s)=0 v(xdut.xbit39.s)=0
.ic v(xdut.xbit40.s)=0 v(xdut.xbit41.s)=0 v(xdut.xbit42.s)=0 v(xdut.xbit43.s)=0 v(xdut.xbit44.s)=0 v(xdut.xbit45.s)=0 v(xdut.xbit46.s)=0 v(xdut.xbit47.s)=0
.ic v(xdut.xbit48.s)=0 v(xdut.xbit49.s)=0 v(xdut.xbit50.s)=0 v(xdut.xbit51.s)=0 v(xdut.xbit52.s)=0 v(xdut.xbit53.s)=0 v(xdut.xbit54.s)=0 v(xdut.xbit55.s)=0
.ic v(xdut.xbit56.s)=0 v(xdut.xbit57.s)=0 v(xdut.xbit58.s)=0 v(xdut.xbit59.s)=0 v(xdut.xbit60.s)=0 v(xdut.xbit61.s)=0

.control
set num_threads=1
echo "st_retime: preset, no load, load and hold at 800 MHz"
tran 25p 32n 0 25p

* Find the three loading edges around edge 13 of the ring clock
* Even elements and rising fine bits load on the falling edge inside count 4,
* odd elements on edge 13, and falling fine bits on the falling edge after it.
let tedge = 4e-9 + 13*1.25e-9
let tfrom = tedge - 0.9e-9
meas tran t_even when v(clk)=0.9 fall=1 td=$&tfrom
let tfrom = tedge - 0.3e-9
meas tran t_odd when v(clk)=0.9 rise=1 td=$&tfrom
let tfrom = tedge + 0.3e-9
meas tran t_late when v(clk)=0.9 fall=1 td=$&tfrom

* Check each bit after reset, before and after the load, and with req low
compose preset values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0
let ok_preset = 1
let ok_before = 1
let ok_load = 1
let ok_hold = 1
let tmax = 0
let tmin = 1
let trise = 0
let tfall = 0
let i = 0
while i lt 62
  let p = preset[i]
  let tref = t_even
  if i lt 32
    let element = i - 16*floor(i/16)
    if element - 2*floor(element/2) eq 1
      let tref = t_odd
    end
  else
    if p
      let tref = t_late
    end
  end
  meas tran v_reset find v(q$&i) at=3.9n
  meas tran v_frame0 find v(q$&i) at=11n
  meas tran v_before find v(q$&i) at=$&t_even
  meas tran v_after find v(q$&i) at=21.9n
  meas tran v_req_low find v(q$&i) at=31.5n
  if (v_reset gt 0.9) ne p
    let ok_preset = 0
  end
  if (v_frame0 gt 0.9) ne p
    let ok_before = 0
  end
  if (v_before gt 0.9) ne p
    let ok_before = 0
  end
  if (v_after gt 0.9) eq p
    let ok_load = 0
  end
  if (v_req_low gt 0.9) eq p
    let ok_hold = 0
  end
  meas tran t_q when v(q$&i)=0.9 cross=1 td=$&tref
  let delay = t_q - tref
  if delay gt tmax
    let tmax = delay
  end
  if delay lt tmin
    let tmin = delay
  end
  if p
    if delay gt tfall
      let tfall = delay
    end
  else
    if delay gt trise
      let trise = delay
    end
  end
  let i = i + 1
end
let loads_ok = ok_preset and ok_before and ok_load and ok_hold
let clk_to_q_ps = tmax*1e12
let clk_to_q_min_ps = tmin*1e12
let clk_to_q_rise_ps = trise*1e12
let clk_to_q_fall_ps = tfall*1e12
let q_skew_ps = (tmax - tmin)*1e12
echo "st_retime: preset $&ok_preset, no load with ld or req low $&ok_before, load $&ok_load, hold with req low $&ok_hold"
echo "preset_ok = $&ok_preset"
echo "loads_ok = $&loads_ok"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "clk_to_q_min_ps = $&clk_to_q_min_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "q_skew_ps = $&q_skew_ps"
.endc
.end

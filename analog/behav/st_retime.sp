* Code retiming flops, behavioural

* Flop delays and input load
.param st_retime_tclk = 40p
.param st_retime_tgate = 10p
.param st_retime_tedge = 30p
.param st_retime_cin = 1f

.subckt st_retime clk ld req rst_n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61
+ vdd vss

* Input load
cclk clk vss {st_retime_cin}

* Digital models
.model st_retime_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model st_retime_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise={st_retime_tedge} t_fall={st_retime_tedge})
.model st_retime_inv d_inverter(rise_delay={st_retime_tgate} fall_delay={st_retime_tgate} input_load=1e-15)
.model st_retime_or d_or(rise_delay={st_retime_tgate} fall_delay={st_retime_tgate} input_load=1e-15)
.model st_retime_and d_and(rise_delay={st_retime_tgate} fall_delay={st_retime_tgate} input_load=1e-15)
.model st_retime_latch d_dlatch(data_delay={st_retime_tgate} enable_delay={st_retime_tgate} set_delay={st_retime_tgate}
+ reset_delay={st_retime_tgate} rise_delay=1p fall_delay=1p data_load=1e-15 enable_load=1e-15 set_load=1e-15
+ reset_load=1e-15 ic=0)
.model st_retime_dff d_dff(clk_delay={st_retime_tclk} set_delay={st_retime_tclk} reset_delay={st_retime_tclk} rise_delay=1p fall_delay=1p
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15 ic=0)

aadc [clk ld req rst_n] [dclk dld dreq drst] st_retime_adc
aadd [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61]
+ [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dd13 dd14 dd15
+ dd16 dd17 dd18 dd19 dd20 dd21 dd22 dd23 dd24 dd25 dd26 dd27 dd28 dd29 dd30 dd31
+ dd32 dd33 dd34 dd35 dd36 dd37 dd38 dd39 dd40 dd41 dd42 dd43 dd44 dd45 dd46 dd47
+ dd48 dd49 dd50 dd51 dd52 dd53 dd54 dd55 dd56 dd57 dd58 dd59 dd60 dd61] st_retime_adc
anclk dclk nclk st_retime_inv
anrst drst nrst st_retime_inv

* Synchronise req to the ring
async1 dreq dclk NULL nrst req1 NULL st_retime_dff
async2 req1 dclk NULL nrst req2 NULL st_retime_dff

* Gate three clocks through latches, as in the transistor block. Even elements
* load on the falling edge inside count 4, odd elements on the rising edge that
* ends it, and fine bits rise with the even elements but fall on the next falling edge.
aen [dld req2] load st_retime_and
alatch_even load dclk NULL NULL load_even NULL st_retime_latch
alatch_odd load nclk NULL NULL load_odd NULL st_retime_latch
alatch_fine load_odd dclk NULL NULL load_fine NULL st_retime_latch
agclk_even [nclk load_even] gclk_even st_retime_and
agclk_odd [dclk load_odd] gclk_odd st_retime_and
agclk_fine [nclk load_fine] gclk_fine st_retime_and

* Code flops, preset to coarse 8 and fine 128 by reset
aff0 dd0 gclk_even NULL nrst qq0 NULL st_retime_dff
aff1 dd1 gclk_odd NULL nrst qq1 NULL st_retime_dff
aff2 dd2 gclk_even NULL nrst qq2 NULL st_retime_dff
aff3 dd3 gclk_odd NULL nrst qq3 NULL st_retime_dff
aff4 dd4 gclk_even NULL nrst qq4 NULL st_retime_dff
aff5 dd5 gclk_odd NULL nrst qq5 NULL st_retime_dff
aff6 dd6 gclk_even NULL nrst qq6 NULL st_retime_dff
aff7 dd7 gclk_odd NULL nrst qq7 NULL st_retime_dff
aff8 dd8 gclk_even nrst NULL qq8 NULL st_retime_dff
aff9 dd9 gclk_odd nrst NULL qq9 NULL st_retime_dff
aff10 dd10 gclk_even nrst NULL qq10 NULL st_retime_dff
aff11 dd11 gclk_odd nrst NULL qq11 NULL st_retime_dff
aff12 dd12 gclk_even nrst NULL qq12 NULL st_retime_dff
aff13 dd13 gclk_odd nrst NULL qq13 NULL st_retime_dff
aff14 dd14 gclk_even nrst NULL qq14 NULL st_retime_dff
aff15 dd15 gclk_odd nrst NULL qq15 NULL st_retime_dff
aff16 dd16 gclk_even nrst NULL qq16 NULL st_retime_dff
aff17 dd17 gclk_odd nrst NULL qq17 NULL st_retime_dff
aff18 dd18 gclk_even nrst NULL qq18 NULL st_retime_dff
aff19 dd19 gclk_odd nrst NULL qq19 NULL st_retime_dff
aff20 dd20 gclk_even nrst NULL qq20 NULL st_retime_dff
aff21 dd21 gclk_odd nrst NULL qq21 NULL st_retime_dff
aff22 dd22 gclk_even nrst NULL qq22 NULL st_retime_dff
aff23 dd23 gclk_odd nrst NULL qq23 NULL st_retime_dff
aff24 dd24 gclk_even NULL nrst qq24 NULL st_retime_dff
aff25 dd25 gclk_odd nrst NULL qq25 NULL st_retime_dff
aff26 dd26 gclk_even NULL nrst qq26 NULL st_retime_dff
aff27 dd27 gclk_odd NULL nrst qq27 NULL st_retime_dff
aff28 dd28 gclk_even NULL nrst qq28 NULL st_retime_dff
aff29 dd29 gclk_odd NULL nrst qq29 NULL st_retime_dff
aff30 dd30 gclk_even NULL nrst qq30 NULL st_retime_dff
aff31 dd31 gclk_odd NULL nrst qq31 NULL st_retime_dff
aset32 [gclk_even dd32] early32 st_retime_and
aff32 dd32 gclk_fine early32 nrst qq32 NULL st_retime_dff
aset33 [gclk_even dd33] early33 st_retime_and
aff33 dd33 gclk_fine early33 nrst qq33 NULL st_retime_dff
aset34 [gclk_even dd34] early34 st_retime_and
aff34 dd34 gclk_fine early34 nrst qq34 NULL st_retime_dff
aset35 [gclk_even dd35] early35 st_retime_and
aff35 dd35 gclk_fine early35 nrst qq35 NULL st_retime_dff
aset36 [gclk_even dd36] early36 st_retime_and
aff36 dd36 gclk_fine early36 nrst qq36 NULL st_retime_dff
aset37 [gclk_even dd37] early37 st_retime_and
aff37 dd37 gclk_fine early37 nrst qq37 NULL st_retime_dff
aset38 [gclk_even dd38] early38 st_retime_and
aff38 dd38 gclk_fine early38 nrst qq38 NULL st_retime_dff
aset39 [gclk_even dd39] early39 st_retime_and
aff39 dd39 gclk_fine early39 nrst qq39 NULL st_retime_dff
aset40 [gclk_even dd40] early40 st_retime_and
aff40 dd40 gclk_fine early40 nrst qq40 NULL st_retime_dff
aset41 [gclk_even dd41] early41 st_retime_and
aff41 dd41 gclk_fine early41 nrst qq41 NULL st_retime_dff
aset42 [gclk_even dd42] early42 st_retime_and
aff42 dd42 gclk_fine early42 nrst qq42 NULL st_retime_dff
aset43 [gclk_even dd43] early43 st_retime_and
aff43 dd43 gclk_fine early43 nrst qq43 NULL st_retime_dff
aset44 [gclk_even dd44] early44 st_retime_and
aff44 dd44 gclk_fine early44 nrst qq44 NULL st_retime_dff
aset45 [gclk_even dd45] early45 st_retime_and
aff45 dd45 gclk_fine early45 nrst qq45 NULL st_retime_dff
aset46 [gclk_even dd46] early46 st_retime_and
aff46 dd46 gclk_fine early46 nrst qq46 NULL st_retime_dff
aset47 [gclk_even dd47] early47 st_retime_and
apre47 [nrst early47] set47 st_retime_or
aff47 dd47 gclk_fine set47 NULL qq47 NULL st_retime_dff
aset48 [gclk_even dd48] early48 st_retime_and
apre48 [nrst early48] set48 st_retime_or
aff48 dd48 gclk_fine set48 NULL qq48 NULL st_retime_dff
aset49 [gclk_even dd49] early49 st_retime_and
apre49 [nrst early49] set49 st_retime_or
aff49 dd49 gclk_fine set49 NULL qq49 NULL st_retime_dff
aset50 [gclk_even dd50] early50 st_retime_and
apre50 [nrst early50] set50 st_retime_or
aff50 dd50 gclk_fine set50 NULL qq50 NULL st_retime_dff
aset51 [gclk_even dd51] early51 st_retime_and
apre51 [nrst early51] set51 st_retime_or
aff51 dd51 gclk_fine set51 NULL qq51 NULL st_retime_dff
aset52 [gclk_even dd52] early52 st_retime_and
apre52 [nrst early52] set52 st_retime_or
aff52 dd52 gclk_fine set52 NULL qq52 NULL st_retime_dff
aset53 [gclk_even dd53] early53 st_retime_and
apre53 [nrst early53] set53 st_retime_or
aff53 dd53 gclk_fine set53 NULL qq53 NULL st_retime_dff
aset54 [gclk_even dd54] early54 st_retime_and
apre54 [nrst early54] set54 st_retime_or
aff54 dd54 gclk_fine set54 NULL qq54 NULL st_retime_dff
aset55 [gclk_even dd55] early55 st_retime_and
aff55 dd55 gclk_fine early55 nrst qq55 NULL st_retime_dff
aset56 [gclk_even dd56] early56 st_retime_and
aff56 dd56 gclk_fine early56 nrst qq56 NULL st_retime_dff
aset57 [gclk_even dd57] early57 st_retime_and
aff57 dd57 gclk_fine early57 nrst qq57 NULL st_retime_dff
aset58 [gclk_even dd58] early58 st_retime_and
aff58 dd58 gclk_fine early58 nrst qq58 NULL st_retime_dff
aset59 [gclk_even dd59] early59 st_retime_and
aff59 dd59 gclk_fine early59 nrst qq59 NULL st_retime_dff
aset60 [gclk_even dd60] early60 st_retime_and
aff60 dd60 gclk_fine early60 nrst qq60 NULL st_retime_dff
aset61 [gclk_even dd61] early61 st_retime_and
aff61 dd61 gclk_fine early61 nrst qq61 NULL st_retime_dff

adac [qq0 qq1 qq2 qq3 qq4 qq5 qq6 qq7 qq8 qq9 qq10 qq11 qq12 qq13 qq14 qq15
+ qq16 qq17 qq18 qq19 qq20 qq21 qq22 qq23 qq24 qq25 qq26 qq27 qq28 qq29 qq30 qq31
+ qq32 qq33 qq34 qq35 qq36 qq37 qq38 qq39 qq40 qq41 qq42 qq43 qq44 qq45 qq46 qq47
+ qq48 qq49 qq50 qq51 qq52 qq53 qq54 qq55 qq56 qq57 qq58 qq59 qq60 qq61]
+ [lq0 lq1 lq2 lq3 lq4 lq5 lq6 lq7 lq8 lq9 lq10 lq11 lq12 lq13 lq14 lq15
+ lq16 lq17 lq18 lq19 lq20 lq21 lq22 lq23 lq24 lq25 lq26 lq27 lq28 lq29 lq30 lq31
+ lq32 lq33 lq34 lq35 lq36 lq37 lq38 lq39 lq40 lq41 lq42 lq43 lq44 lq45 lq46 lq47
+ lq48 lq49 lq50 lq51 lq52 lq53 lq54 lq55 lq56 lq57 lq58 lq59 lq60 lq61] st_retime_dac

* Scale to the supply
bq0 q0 vss v = v(vdd,vss)*v(lq0)
bq1 q1 vss v = v(vdd,vss)*v(lq1)
bq2 q2 vss v = v(vdd,vss)*v(lq2)
bq3 q3 vss v = v(vdd,vss)*v(lq3)
bq4 q4 vss v = v(vdd,vss)*v(lq4)
bq5 q5 vss v = v(vdd,vss)*v(lq5)
bq6 q6 vss v = v(vdd,vss)*v(lq6)
bq7 q7 vss v = v(vdd,vss)*v(lq7)
bq8 q8 vss v = v(vdd,vss)*v(lq8)
bq9 q9 vss v = v(vdd,vss)*v(lq9)
bq10 q10 vss v = v(vdd,vss)*v(lq10)
bq11 q11 vss v = v(vdd,vss)*v(lq11)
bq12 q12 vss v = v(vdd,vss)*v(lq12)
bq13 q13 vss v = v(vdd,vss)*v(lq13)
bq14 q14 vss v = v(vdd,vss)*v(lq14)
bq15 q15 vss v = v(vdd,vss)*v(lq15)
bq16 q16 vss v = v(vdd,vss)*v(lq16)
bq17 q17 vss v = v(vdd,vss)*v(lq17)
bq18 q18 vss v = v(vdd,vss)*v(lq18)
bq19 q19 vss v = v(vdd,vss)*v(lq19)
bq20 q20 vss v = v(vdd,vss)*v(lq20)
bq21 q21 vss v = v(vdd,vss)*v(lq21)
bq22 q22 vss v = v(vdd,vss)*v(lq22)
bq23 q23 vss v = v(vdd,vss)*v(lq23)
bq24 q24 vss v = v(vdd,vss)*v(lq24)
bq25 q25 vss v = v(vdd,vss)*v(lq25)
bq26 q26 vss v = v(vdd,vss)*v(lq26)
bq27 q27 vss v = v(vdd,vss)*v(lq27)
bq28 q28 vss v = v(vdd,vss)*v(lq28)
bq29 q29 vss v = v(vdd,vss)*v(lq29)
bq30 q30 vss v = v(vdd,vss)*v(lq30)
bq31 q31 vss v = v(vdd,vss)*v(lq31)
bq32 q32 vss v = v(vdd,vss)*v(lq32)
bq33 q33 vss v = v(vdd,vss)*v(lq33)
bq34 q34 vss v = v(vdd,vss)*v(lq34)
bq35 q35 vss v = v(vdd,vss)*v(lq35)
bq36 q36 vss v = v(vdd,vss)*v(lq36)
bq37 q37 vss v = v(vdd,vss)*v(lq37)
bq38 q38 vss v = v(vdd,vss)*v(lq38)
bq39 q39 vss v = v(vdd,vss)*v(lq39)
bq40 q40 vss v = v(vdd,vss)*v(lq40)
bq41 q41 vss v = v(vdd,vss)*v(lq41)
bq42 q42 vss v = v(vdd,vss)*v(lq42)
bq43 q43 vss v = v(vdd,vss)*v(lq43)
bq44 q44 vss v = v(vdd,vss)*v(lq44)
bq45 q45 vss v = v(vdd,vss)*v(lq45)
bq46 q46 vss v = v(vdd,vss)*v(lq46)
bq47 q47 vss v = v(vdd,vss)*v(lq47)
bq48 q48 vss v = v(vdd,vss)*v(lq48)
bq49 q49 vss v = v(vdd,vss)*v(lq49)
bq50 q50 vss v = v(vdd,vss)*v(lq50)
bq51 q51 vss v = v(vdd,vss)*v(lq51)
bq52 q52 vss v = v(vdd,vss)*v(lq52)
bq53 q53 vss v = v(vdd,vss)*v(lq53)
bq54 q54 vss v = v(vdd,vss)*v(lq54)
bq55 q55 vss v = v(vdd,vss)*v(lq55)
bq56 q56 vss v = v(vdd,vss)*v(lq56)
bq57 q57 vss v = v(vdd,vss)*v(lq57)
bq58 q58 vss v = v(vdd,vss)*v(lq58)
bq59 q59 vss v = v(vdd,vss)*v(lq59)
bq60 q60 vss v = v(vdd,vss)*v(lq60)
bq61 q61 vss v = v(vdd,vss)*v(lq61)

.ends st_retime

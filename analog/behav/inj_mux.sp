* Injection multiplexer, behavioural

* Gate delays, and the drive of the osc NAND, which sets the fine step
.param inj_mux_tnand = 50p
.param inj_mux_tlatch = 30p
.param inj_mux_rout = 1k
.param inj_mux_rlogic = 2k
.param inj_mux_cin = 2f
.param inj_mux_swing = 20
.param inj_mux_timeout = 500p

.func inj_mux_hi(x, vd) {0.5*(1 + tanh(inj_mux_swing*(x/vd - 0.5)))}

.subckt inj_mux_behav_drive target y vdd vss rout=1k tdelay=50p
bup vdd y i = v(target,vss)*v(vdd,y)/{rout}
bdn y vss i = (1 - v(target,vss))*v(y,vss)/{rout}
cy y vss {tdelay/(0.693*rout)}
.ends inj_mux_behav_drive

.subckt inj_mux ring tap ref sel run out gate injected vdd vss

* Input loads
cring ring vss {inj_mux_cin}
ctap tap vss {inj_mux_cin}
cref ref vss {inj_mux_cin}

* Logic levels
bref lref vss v = inj_mux_hi(v(ref,vss), v(vdd,vss))
btap ltap vss v = inj_mux_hi(v(tap,vss), v(vdd,vss))
bsel lsel vss v = inj_mux_hi(v(sel,vss), v(vdd,vss))
brun lrun vss v = inj_mux_hi(v(run,vss), v(vdd,vss))
bring lring vss v = inj_mux_hi(v(ring,vss), v(vdd,vss))
bw lw vss v = inj_mux_hi(v(w,vss), v(vdd,vss))
bh lh vss v = inj_mux_hi(v(h,vss), v(vdd,vss))
brp lrp vss v = inj_mux_hi(v(rp,vss), v(vdd,vss))
binj linj vss v = inj_mux_hi(v(injected,vss), v(vdd,vss))

* Close the window once ref is high and the own edge has arrived
bclose close vss v = v(lref)*(1 - v(ltap))

* Mark a window that has seen the tap high, so a restart never times out
bseent seent vss v = v(lrun)*v(lw)*(1 - (1 - v(ltap))*(1 - v(lseen)))
xseen seent seen vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tlatch}
bseen lseen vss v = inj_mux_hi(v(seen,vss), v(vdd,vss))

* Time out a marked window once the ring edge is in and ref is still low
btimer timert vss v = v(lseen)*(1 - v(ltap))*(1 - v(lref))
xtimer timert timer vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_timeout}
blate llate vss v = inj_mux_hi(v(timer,vss), v(vdd,vss))

* Skip a request that finds ref already high
bskip lskip vss v = v(lsel)*v(lref)*(1 - v(lw))*(1 - v(llost))

* Lock out the window after a timeout or a skip until the ring is stopped
blostt lostt vss v = v(lrun)*(1 - (1 - v(llost))*(1 - v(llate))*(1 - v(lskip)))
xlost lostt lost vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tlatch}
blost llost vss v = inj_mux_hi(v(lost,vss), v(vdd,vss))

* Window latch, reset dominant, cleared while the ring is stopped, set only while ref is low
bwt wt vss v = v(lrun)*(1 - v(close))*(1 - v(llate))*(1 - (1 - v(lsel)*(1 - v(llost))*(1 - v(lref)))*(1 - v(lw)))
xw wt w vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tlatch}

* Hold the reference path until the ring path has fallen, to avoid a glitch on osc
bht ht vss v = v(lrun)*(1 - (1 - v(lw))*(1 - v(lh)*v(lring)))
xh ht h vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tlatch}

* Gate to the last return NAND of the line
bgt gt vss v = v(lrun)*(1 - v(lw))
xgate gt gate vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tnand}

* Reference path
brpt rpt vss v = 1 - v(lref)*v(lh)*v(lrun)
xrp rpt rp vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tnand}

* Output NAND onto osc
bot ot vss v = 1 - v(lring)*v(lrp)
xout ot out vdd vss inj_mux_behav_drive rout={inj_mux_rout} tdelay={inj_mux_tnand}

* Flag a window closed by the reference, cleared when the next one opens or is skipped
binjt injt vss v = v(lrun)*(1 - v(lskip))*(1 - (1 - v(linj))*(1 - v(close)*v(lh)))*(1 - v(lw)*(1 - v(close)))
xinj injt injected vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tlatch}

.ends inj_mux

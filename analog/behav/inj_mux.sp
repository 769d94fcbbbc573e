* Injection multiplexer, behavioural

* Gate delays, and the drive of the osc NAND, which sets the fine step
.param inj_mux_tnand = 50p
.param inj_mux_tlatch = 30p
.param inj_mux_rout = 1k
.param inj_mux_rlogic = 2k
.param inj_mux_cin = 2f
.param inj_mux_swing = 20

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

* Window latch, reset dominant, cleared while the ring is stopped
bwt wt vss v = v(lrun)*(1 - v(close))*(1 - (1 - v(lsel))*(1 - v(lw)))
xw wt w vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tlatch}

* Hold the reference path until the ring path has fallen, to avoid a glitch on osc
bht ht vss v = v(lrun)*(1 - (1 - v(lw))*(1 - v(lh)*v(lring)))
xh ht h vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tlatch}

* Gate to the last return NAND of the line, low in the window until the reference edge
bgt gt vss v = v(lrun)*(1 - v(lw)*(1 - v(lref)))
xgate gt gate vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tnand}

* Reference path
brpt rpt vss v = 1 - v(lref)*v(lh)*v(lrun)
xrp rpt rp vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tnand}

* Output NAND onto osc
bot ot vss v = 1 - v(lring)*v(lrp)
xout ot out vdd vss inj_mux_behav_drive rout={inj_mux_rout} tdelay={inj_mux_tnand}

* Flag a window closed by the reference
binjt injt vss v = v(lrun)*(1 - (1 - v(linj))*(1 - v(close)*v(lh)))
xinj injt injected vdd vss inj_mux_behav_drive rout={inj_mux_rlogic} tdelay={inj_mux_tlatch}

.ends inj_mux

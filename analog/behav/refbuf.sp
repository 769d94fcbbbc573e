* Reference buffer, behavioural

* Stage delays and drive
.param refbuf_tstage = 40p
.param refbuf_rfirst = 2k
.param refbuf_rlast = 500
.param refbuf_cin = 10f
.param refbuf_swing = 20

.func refbuf_hi(x, vd) {0.5*(1 + tanh(refbuf_swing*(x/vd - 0.5)))}

.subckt refbuf in out vdd vss

* Input load
cin in vss {refbuf_cin}

* First inverter
bup1 vdd mid i = (1 - refbuf_hi(v(in,vss), v(vdd,vss)))*v(vdd,mid)/{refbuf_rfirst}
bdn1 mid vss i = refbuf_hi(v(in,vss), v(vdd,vss))*v(mid,vss)/{refbuf_rfirst}
cmid mid vss {refbuf_tstage/(0.693*refbuf_rfirst)}

* Output inverter
bup2 vdd out i = (1 - refbuf_hi(v(mid,vss), v(vdd,vss)))*v(vdd,out)/{refbuf_rlast}
bdn2 out vss i = refbuf_hi(v(mid,vss), v(vdd,vss))*v(out,vss)/{refbuf_rlast}
cout out vss {refbuf_tstage/(0.693*refbuf_rlast)}

.ends refbuf

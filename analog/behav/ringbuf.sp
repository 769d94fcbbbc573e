* Ring buffer, behavioural

* Stage delays and drive
.param ringbuf_tstage = 30p
.param ringbuf_rfirst = 2k
.param ringbuf_rlast = 1k
.param ringbuf_cin = 3f
.param ringbuf_swing = 20

.func ringbuf_hi(x, vd) {0.5*(1 + tanh(ringbuf_swing*(x/vd - 0.5)))}

.subckt ringbuf in out vdd vss

* Input load
cin in vss {ringbuf_cin}

* First inverter
bup1 vdd mid i = (1 - ringbuf_hi(v(in,vss), v(vdd,vss)))*v(vdd,mid)/{ringbuf_rfirst}
bdn1 mid vss i = ringbuf_hi(v(in,vss), v(vdd,vss))*v(mid,vss)/{ringbuf_rfirst}
cmid mid vss {ringbuf_tstage/(0.693*ringbuf_rfirst)}

* Output inverter
bup2 vdd out i = (1 - ringbuf_hi(v(mid,vss), v(vdd,vss)))*v(vdd,out)/{ringbuf_rlast}
bdn2 out vss i = ringbuf_hi(v(mid,vss), v(vdd,vss))*v(out,vss)/{ringbuf_rlast}
cout out vss {ringbuf_tstage/(0.693*ringbuf_rlast)}

.ends ringbuf

* Output buffer, behavioural

* Stage delays and drive
.param outbuf_tstage = 40p
.param outbuf_rfirst = 1k
.param outbuf_rlast = 100
.param outbuf_cin = 20f
.param outbuf_swing = 20

.func outbuf_hi(x, vd) {0.5*(1 + tanh(outbuf_swing*(x/vd - 0.5)))}

.subckt outbuf in out vdd vss

* Input load
cin in vss {outbuf_cin}

* First inverter
bup1 vdd mid i = (1 - outbuf_hi(v(in,vss), v(vdd,vss)))*v(vdd,mid)/{outbuf_rfirst}
bdn1 mid vss i = outbuf_hi(v(in,vss), v(vdd,vss))*v(mid,vss)/{outbuf_rfirst}
cmid mid vss {outbuf_tstage/(0.693*outbuf_rfirst)}

* Output inverter
bup2 vdd out i = (1 - outbuf_hi(v(mid,vss), v(vdd,vss)))*v(vdd,out)/{outbuf_rlast}
bdn2 out vss i = outbuf_hi(v(mid,vss), v(vdd,vss))*v(out,vss)/{outbuf_rlast}
* The rated load at the pin sets the output edge

.ends outbuf

# Loop: closing the loop, behavioural and transistor

The loop bench (bench/loop.py) runs mdll_core with the logic inside ngspice through d_cosim. It starts the ring from stored codes four fine steps off the lock code, with the ring's own first eighth edge about 150 ps after a reference edge, and reports `locked`, `dj_pp_ps` and `power_mw`. This note keeps what broke on the way, in the order it was met.

## Start sequence

Reset is released at 12 ns, and the logic loads its preset on the first reference edge after that (15 ns). The retiming flops still hold the reset code (coarse 8, fine 128), so run_req is raised with inj_en low, and the first frame runs about five periods on the reset code before the flops load the preset at the end of count 4. The bench times the run_req edge from the start row of its corner so that the ring's own eighth edge of that frame lands about 150 ps after a reference edge, and then raises inj_en before count 7. The first decision of the logic always comes from a stopped ring (early high), so the preset passed to the logic is one step below the start code.

## Behavioural loop

| Run | What happened | Cause | Fix |
|---|---|---|---|
| first deck | operating point failed, singular matrix at `xcore.{vdd}` | supply node renamed on the long st_retime instance line | mdll_core names its supply vpwr (note "Loop: retiming flops unpowered on the core's instance line") |
| first deck | ngspice hung at the initial transient | the logic had one 62-bit output port | the logic now has s, t and f ports (note "d_cosim hangs on a port wider than 32 bits") |
| 8 cycles | logic outputs all low, req never rose | reset released before the first reference edge | release at 12 ns, and stop when req is low (note "Logic outputs stay low when reset is released before the first clock edge") |
| 40 cycles | the ring started at mid-scale and waited for the reference | the divider holds count 7 while stopped, so sel opened the window at once | raise inj_en only after the ring has started |
| 40 cycles | fine walked up four steps, then crawled back at a quarter step a decision | two decisions from an uninjected ring gave a false first sign change | time the first frame so that its eighth edge has the sign of the code error |
| 40 cycles | fine jumped from 84 to 64 in two decisions | the detector's adc_bridge had a band between its thresholds, so a tap edge at the clock edge gave an unknown early that corrupted the integrator | one threshold in every bridge |
| 40 cycles | locked = 1, lock 14 cycles after the first injected edge and held 23 cycles, dj_pp_ps = 58.4, power_mw = 3.24 | | |

The behavioural retiming flops first loaded on the falling clock edge. They now load on the rising edge that ends count 4, as the transistor block does. With the final files the behavioural loop gives locked = 1, with lock 19 reference cycles after the first injected edge and held for 18, dj_pp_ps = 58.4 and power_mw = 3.24 (loop bench, behavioural, tt, 5 ps step; the default is now 10 ps). The dj_pp_ps figure comes from the multiplexer skew of the behavioural blocks (note "Loop: behavioural blocks").

With `--illegal-start` (transistors, tt, 10 ps step) the ring runs within four reference cycles of the run request (ring_runs = 1). The reset preset overrides the `.ic` state in this run, so the case shows its value only with the preset removed.

## Transistor loop

The whole transistor loop was run at once first, because a transistor run of 40 reference cycles took about 24 minutes. The one-at-a-time swap came after it (next section).

| Run | What happened | Cause | Fix |
|---|---|---|---|
| 6 cycles, 5 ps step | the first frame ended 2.2 ns late and the window never closed on the reference | the mid-scale period at tt is 3.57 ns, and the transistor retiming flops load half a period later than the behavioural ones did | start row for tt taken from this run |
| 40 cycles, 10 ps step | lock set 9 cycles after the first injected edge and held, but the ring drifted 185 ps a frame against the reference, so locked = 0 | the window closes after the ring's own edge has left the lattice (note "Loop: the window closes after the ring's own edge at tt") | open |
| 40 cycles, 10 ps step, behavioural div8 | the same drift of about 190 ps a frame, locked = 0 | not found yet: the behavioural div8 raises sel about 50 ps after its clock falls (by its parameters), so the div8 path alone does not explain it | open |

In both 40-cycle transistor runs the ring kept its free-running period of about 1273 ps (fine 232 to 234), so its edges drifted through the reference frame by frame. The detector output then toggled with the beat, which gave the sign changes that the lock detector needs, and the logic set lock although no frame was injected. The bench reports this case as locked = 0 because no ring edge follows each reference edge at a fixed delay. Note also that osc swings only from 0.47 to 1.11 V at (0, 232), so a divider that counts osc can gain or lose an edge in a frame, and this has not been ruled out.

The lock code then moved to coarse 1 (note "Loop lock code at tt"), and the whole transistor loop locked at tt: locked = 1, lock set 31 reference cycles after the first injected edge and held 13, dj_pp_ps = 40.6 and power_mw = 3.29 (loop bench through signoff, tt, 48 cycles, CI run of 2026-12-21 on a clean clone).

## One block at a time

Each run below is the loop bench at tt, 40 reference cycles, 10 ps step, with the named block from analog/ and every other block from analog/behav/ (`--behavioural-except`), run on 2026-12-21 with the final files, three runs at a time beside a CI run. The behavioural row's lock code (4, 82) and start timing serve every run whose ring blocks are all behavioural.

| Transistor block | locked | Lock set after the first injected edge, held | dj_pp_ps | power_mw | ngspice |
|---|---|---|---|---|---|
| none | 1 | 32, 5 | 58.0 | 3.24 | 177 s |
| refbuf | 1 | 32, 5 | 59.9 | 3.21 | 179 s |
| bbpd | 1 | 32, 5 | 58.3 | 3.26 | 179 s |
| div8 | 1 | 27, 10 | 49.1 | 3.48 | 277 s |
| st_retime | 1 | 32, 5 | 58.0 | 3.49 | 668 s |
| outbuf | 1 | 29, 8 | 57.0 | 3.71 | 194 s |
| ringbuf | 1 | 33, 4 | 60.8 | 3.10 | 175 s |
| inj_mux | 0 | not set | no lock | 2.71 | 200 s |
| coarse_line and fine_stage (dcdl) | 0 | set 10 and held 27, but the ring made about five periods a reference cycle | no lock | 1.48 | 203 s |
| dcdl, preset (1, 40) | 0 | not set, fine walked up one step a cycle from 35 to 73 | no lock | 2.53 | 204 s |
| inj_mux and dcdl (the ring) | 1 | 21, 15 | 60.1 | 2.51 | 235 s |

Every block but the two halves of the ring locks in place of its behavioural version. The dj_pp_ps of these mixed runs comes mostly from the behavioural blocks (note "Loop: behavioural blocks") and is not a figure of the product.

The two halves of the ring do not lock alone, and the cause is the bench's start row, not a block. With the transistor multiplexer and the behavioural line, the ring runs at 1,372 ps at (4, 82) against 1,240 ps with both behavioural, so the lock code lies far outside the four fine steps that the start assumes, and the first frame ends 2.3 ns late. With the transistor line and the behavioural multiplexer, the ring runs at 2,072 ps at (4, 82), about 480 MHz, and at the transistor lock code (1, 40) the faster behavioural multiplexer leaves the ring early, so the fine code walks up without a sign change for the whole run. Each half would need a lock code and start timing of its own. The two were swapped in together instead, which uses the tt row, and that ring locks around the behavioural divider, detector, buffers and retiming flops.

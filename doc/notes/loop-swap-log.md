# Loop: closing the loop, behavioural and transistor

The loop bench (bench/loop.py) runs mdll_core with the logic inside ngspice through d_cosim. It starts the ring from stored codes four fine steps off the lock code, with the ring's own first eighth edge about 150 ps after a reference edge, and reports `locked`, `dj_pp_ps` and `power_mw`. This note keeps what broke on the way, in the order it was met.

## Start sequence

Reset is released at 12 ns, and the logic loads its preset on the first reference edge after that (15 ns). The retiming flops still hold the reset code (coarse 8, fine 128), so run_req is raised with inj_en low, and the first frame runs about five periods on the reset code before the flops load the preset at the end of count 4. The bench times the run_req edge from the start row of its corner so that the ring's own eighth edge of that frame lands about 150 ps after a reference edge, and then raises inj_en before count 7. The first decision of the logic always comes from a stopped ring (early high), so the preset passed to the logic is one step below the start code.

## Behavioural loop

| Run | What happened | Cause | Fix |
|---|---|---|---|
| first deck | operating point failed, singular matrix at `xcore.{vdd}` | supply node renamed on the long st_retime instance line | mdll_core names its supply vpwr (loop-numparam-vdd.md) |
| first deck | ngspice hung at the initial transient | the logic had one 62-bit output port | the logic now has s, t and f ports (rtl-cosim-wide-port.md) |
| 8 cycles | logic outputs all low, req never rose | reset released before the first reference edge | release at 12 ns, and stop when req is low (loop-cosim-reset-release.md) |
| 40 cycles | the ring started at mid-scale and waited for the reference | the divider holds count 7 while stopped, so sel opened the window at once | raise inj_en only after the ring has started |
| 40 cycles | fine walked up four steps, then crawled back at a quarter step a decision | two decisions from an uninjected ring gave a false first sign change | time the first frame so that its eighth edge has the sign of the code error |
| 40 cycles | fine jumped from 84 to 64 in two decisions | the detector's adc_bridge had a band between its thresholds, so a tap edge at the clock edge gave an unknown early that corrupted the integrator | one threshold in every bridge |
| 40 cycles | locked = 1, lock 14 cycles after the first injected edge and held 23 cycles, dj_pp_ps = 58.4, power_mw = 3.24 | | |

The behavioural retiming flops first loaded on the falling clock edge. They now load on the rising edge that ends count 4, as the transistor block does, and the loop locks the same way (loop bench, behavioural, tt).

## Transistor loop

Time did not allow swapping the blocks in one at a time, because a transistor run of 40 reference cycles takes about 24 minutes. The whole transistor loop was run at once.

| Run | What happened | Cause | Fix |
|---|---|---|---|
| 6 cycles, 5 ps step | the first frame ended 2.2 ns late and the window never closed on the reference | the mid-scale period at tt is 3.57 ns, and the transistor retiming flops load half a period later than the behavioural ones did | start row for tt taken from this run |
| 40 cycles, 10 ps step | lock set 9 cycles after the first injected edge and held, but the ring drifted 185 ps a frame against the reference, so locked = 0 | open (see below) | |

In the 40-cycle transistor run, the ring's own eighth edge came 407 ps after the reference edge. The window opens at the falling edge of count 7, which then came after the reference edge, so the ring was never injected and kept its free-running period of 1273 ps (fine 232). The detector output then toggled with the beat, which gave the sign changes that the lock detector needs, and the logic set lock although no reference edge was injected. The bench reports this case as locked = 0 because no ring edge follows each reference edge at a fixed delay.

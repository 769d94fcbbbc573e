# Loop: CPU time of the transistor loop

The transistor loop is mdll_core with every block from analog/ (schematic), the logic in Icarus through d_cosim, and three kit inverters that drive rst_n, run_req and inj_en. It contains 1,617 kit devices, within the budget of 2,500.

| Block | Devices |
|---|---|
| st_retime | 860 |
| coarse_line | 328 |
| fine_stage | 180 |
| div8 | 124 |
| inj_mux | 78 |
| bbpd | 27 |
| refbuf | 8 |
| outbuf | 8 |
| ringbuf | 4 |
| bench inverters | 6 |

## Timing

Each run is the loop bench through signoff with the ring running from about 23 ns, one thread, trap integration. The time of two reference cycles is the difference between a run of 5 and a run of 3 reference cycles. The machine was shared with other simulations during these runs, so the figures scatter by up to a factor of two between otherwise similar runs.

| Corner | Maximum step | 3 cycles | 5 cycles | Per reference cycle | 40 cycles, extrapolated |
|---|---|---|---|---|---|
| tt | 5 ps | 225 s | 408 s | 92 s | 61 min |
| tt | 10 ps | 159 s | 245 s | 43 s | 29 min |
| ff_cold | 5 ps | 313 s | 413 s | 50 s | 33 min |
| ff_cold | 10 ps | 162 s | 299 s | 69 s | 46 min |

A whole run of 40 reference cycles at tt with a 10 ps step took 1,440 s (24 minutes). The first injected edge comes in the third or fourth cycle, lock took 14 to 19 decisions in the behavioural loop and 31 in the transistor loop at tt (note "Loop lock code at tt"), and lock must then hold for at least 16 cycles, so the transistor run at tt is 48 cycles long.

A 10 ps step still gives at least 125 time points in each 1.25 ns ring period and roughly halves the run time against 5 ps at tt. The jitter figure at 10 ps has not yet been compared with one at 5 ps.

The loop deck uses KLU as its linear solver. On a 60 ns run of the same deck at tt it took 249 s against 286 s with ngspice's default Sparse 1.3.

## Two-run form

After the window change the loop bench ran 40 reference cycles at tt in 1,149 s (19 minutes) with KLU and a 10 ps step, and CI runs 48 cycles there: in the CI run of 2026-12-21 on a clean clone, ngspice took 1,059 s (18 minutes) for the 48 cycles, while the line_tuning corners and the R6 run shared the machine, and the whole of `.ci/run` took 17 minutes 53 seconds. The tt corner therefore runs as a whole transistor loop. The other corners are estimated above 25 minutes from the two-cycle timing, with no margin for ss_hot's slower ring or for a longer settling. That timing overestimated tt (29 minutes for 40 cycles against 18 minutes measured for 48), so one whole run at ss_hot and at ff_cold must be timed before the choice is final. Where a corner does take over 30 minutes, it needs the specification's two-run form: the settling run with behavioural oscillator and dividers fitted at each corner, and ten reference cycles on transistors alone, started in lock. The behavioural blocks in analog/behav/ run a 40-cycle settling run in about 5 to 6 minutes.

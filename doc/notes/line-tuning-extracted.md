# Line tuning on the extracted line

Since dcdl has its layout key in signoff/aramdll.toml, line_tuning simulates the extracted line with the schematics of inj_mux and ringbuf and the core's estimated wire loads. The figures below are from `signoff sim signoff/aramdll.toml line_tuning --corner CORNER -j 1` on branch benches-18 (2026-12-23), each run from a clean export of the named commit, so you can repeat it with that commit and the same command.

## Run sizing

Every code of a call runs in one ngspice process, driven through its pipe. The first code of a call runs for 10 ns, and every later one is sized from the codes already measured in the same process: inside a coarse code the period is interpolated between the fine codes measured, and a new coarse code goes on from the step between the two codes below it. Each run covers half a period to the first rise, the dropped first period and the measured periods, with 8% margin, and never ends before the reference pulse has been quiet for the same span. A code with too few edges runs once more, longer and sized from its own edges, and a second failure stops the bench. No period of another run is written in the bench.

## Figures

Extracted line, line_tuning bench, runs of commit 05112b8 (folders build/snap/05112b8/build/line_tuning-CORNER). The fine LSB is the mean over the fine range of each band coarse code, with the slopes between the measured fine codes (0, 64, 128, 192 and 255) in parentheses, all in ps a fine code.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| f_max_mhz, code (0, 0) | 1159.0 MHz | 848.5 MHz | 1585.6 MHz | 800 MHz at least |
| f_min_mhz, code (15, 255) | 149.3 MHz | 111.4 MHz | 197.0 MHz | 600 MHz at most |
| overlap_min_pct | 35.3% | 30.0% | 37.8% | 25% at least |
| code for 800 MHz | (0, 152) | (0, 22) | (1, 225) | |
| coarse step at that code | 272.5 ps | 352.9 ps | 280.8 ps | |
| osc lowest high level, band codes | 99.49% of vdd | 99.40% | 99.42% | 90% at least (plan) |
| osc highest low level, band codes | 2.37% of vdd | 4.10% | 1.58% | 10% at most (plan) |
| ring duty at osc, band codes inside 600 to 800 MHz | 50.1 to 53.6% | 53.8 to 55.1% | 50.1 to 51.6% | |
| fine LSB, coarse 0 | 2.549 (2.771, 2.636, 2.509, 2.276) | 3.190 (3.564, 3.314, 3.108, 2.767) | 2.013 (2.141, 2.064, 1.998, 1.850) | |
| fine LSB, coarse 1 | 2.233 (2.327, 2.280, 2.242, 2.079) | 2.778 (2.930, 2.854, 2.785, 2.540) | 1.772 (1.836, 1.803, 1.779, 1.666) | |
| fine LSB, coarse 2 | 2.234 (2.298, 2.274, 2.254, 2.109) | 2.805 (2.909, 2.864, 2.829, 2.615) | 1.759 (1.796, 1.786, 1.776, 1.675) | |
| fine LSB, coarse 3 | 2.240 (2.300, 2.278, 2.262, 2.121) | 2.821 (2.916, 2.874, 2.847, 2.644) | 1.760 (1.795, 1.787, 1.779, 1.679) | |
| fine LSB, coarse 4 | 2.245 (2.303, 2.282, 2.266, 2.125) | 2.829 (2.923, 2.881, 2.855, 2.654) | 1.762 (1.797, 1.789, 1.781, 1.681) | |

The worst osc levels lie at (0, 255) at every corner. Code (0, 0) at ss_hot keeps 48.5 MHz above 800 MHz, and overlap_min_pct keeps 5.0 points at ss_hot. The extracted line of commit 4aaff37 had given 844.4 MHz and 26.9% at ss_hot with the wire loads of that branch. The runs of commits cc6a95e (tt) and ad44128 (ss_hot), which measured three periods a code, gave the same figures to four digits.

## Run time

User plus system time of the whole `signoff sim` command, one ngspice process at a time. Before this change line_tuning took 706 s a corner on the schematic with estimated wires and 827 s on the extracted line with its run lengths raised for ss_hot.

| Run | Commit | Measured periods a code | Runs (retries) | Simulated | CPU | Wall |
|---|---|---|---|---|---|---|
| tt | cc6a95e | 3 | 47 (0) | 736 ns | 545 s | 9 min 9 s |
| ss_hot | ad44128 | 3 | 47 (0) | 974 ns | 513 s | 8 min 35 s |
| tt | 05112b8 | 2 | 47 (0) | 577 ns | 334 s | 5 min 34 s |
| ss_hot | 05112b8 | 2 | 47 (0) | 762 ns | 412 s | 6 min 53 s |
| ff_cold | 05112b8 | 2 | 47 (0) | 448 ns | 285 s | 4 min 45 s |

The three corners now take 1,031 s together against 2,481 s, and no code needed a retry. The cost follows the number of ring periods simulated more than the simulated time, so ss_hot costs only a little more than tt.

The other benches that run the open ring were run on the extracted line with the same command form, one ngspice process at a time (folders build/snap/COMMIT/build/BENCH-CORNER).

| Bench | Corner | Commit | CPU | Wall | Note |
|---|---|---|---|---|---|
| line_steps | ss_hot | c84d0df | 201 s | 3 min 20 s | open-ring ends sized from the old guesses, 115 s of ngspice |
| line_steps | ss_hot | 05112b8 | 165 s | 2 min 49 s | open-ring ends 66 s of ngspice |
| line_steps | tt | 1252a24 | 228 s | 3 min 48 s | |
| line_steps | ff_cold | 1252a24 | 305 s | 5 min 9 s | |
| duty, ten samples | ss_hot | 825315f | 342 s | 5 min 46 s | 29 to 40 s a sample |
| duty, ten samples | tt | 549175a | 239 s | 4 min 10 s | |
| duty, ten samples | ff_cold | 1252a24 | 301 s | 5 min 3 s | |
| noise | ss_hot | c84d0df | 233 s | 3 min 52 s | |
| noise | ss_hot | 549175a | 203 s | 3 min 35 s | |
| model, open-ring part only | tt | 1252a24 | 138 s of ngspice | | 13 fine ends and 5 shape codes; the bench then fails in its detector sweep, whose deck instantiates the schematic cell coarse_line_nand2_wide, which the extracted dcdl does not define |

`make test-r6` runs bench/loop.py outside signoff, so it simulates the schematics at tt. run_req rises at 50.4 ns, and the check reads osc up to four reference cycles later (90.4 ns). The run of 12 reference cycles (commit 1252a24) took 411 s of ngspice and 401 s of CPU in 6 min 52 s. With `--cycles 10` (105 ns, commit 22ff59c) it passes in 284 s of ngspice, 283 s of CPU and 4 min 45 s.

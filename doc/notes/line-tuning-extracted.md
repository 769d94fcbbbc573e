# Line tuning on the extracted line

Since dcdl has its layout key in signoff/aramdll.toml, line_tuning simulates the extracted line with the schematics of inj_mux and ringbuf and the core's estimated wire loads. The figures below are from `signoff sim signoff/aramdll.toml line_tuning --corner CORNER -j 1` on branch benches-18 (2026-12-23), each run from a clean export of the named commit, so you can repeat it with that commit and the same command.

## Run sizing

Every code of a call runs in one ngspice process, driven through its pipe. The first code of a call runs for 10 ns, and every later one is sized from the codes already measured in the same process: inside a coarse code the period is interpolated between the fine codes measured, and a new coarse code goes on from the step between the two codes below it. Each run covers half a period to the first rise, the dropped first period and the measured periods, with 8% margin, and never ends before the reference pulse has been quiet for the same span. A code with too few edges runs once more, longer and sized from its own edges, and a second failure stops the bench. No period of another run is written in the bench.

## Figures

Extracted line, line_tuning bench. The fine LSB is the mean over the fine range of each band coarse code, with the slopes between the measured fine codes (0, 64, 128, 192 and 255) in parentheses.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| f_max_mhz, code (0, 0) | 1159.0 MHz | not run yet | not run yet | 800 MHz at least |
| f_min_mhz, code (15, 255) | 149.3 MHz | not run yet | not run yet | 600 MHz at most |
| overlap_min_pct | 35.3% | not run yet | not run yet | 25% at least |
| code for 800 MHz | (0, 152) | not run yet | not run yet | |
| coarse step at that code | 272.5 ps | not run yet | not run yet | |
| osc lowest high level, band codes | 99.49% of vdd at (0, 255) | not run yet | not run yet | 90% at least (plan) |
| osc highest low level, band codes | 2.37% of vdd at (0, 255) | not run yet | not run yet | 10% at most (plan) |
| ring duty at osc, band codes inside 600 to 800 MHz | 50.1 to 53.6% | not run yet | not run yet | |
| fine LSB, coarse 0 | 2.549 ps (2.773, 2.634, 2.508, 2.278) | not run yet | not run yet | |
| fine LSB, coarse 1 | 2.233 ps (2.327, 2.281, 2.242, 2.078) | not run yet | not run yet | |
| fine LSB, coarse 2 | 2.235 ps (2.298, 2.273, 2.255, 2.110) | not run yet | not run yet | |
| fine LSB, coarse 3 | 2.241 ps (2.300, 2.278, 2.262, 2.121) | not run yet | not run yet | |
| fine LSB, coarse 4 | 2.244 ps (2.303, 2.281, 2.266, 2.125) | not run yet | not run yet | |

The tt run is of commit cc6a95e (build/snap/cc6a95e/build/line_tuning-tt), which measured three periods a code.

## Run time

User plus system time of the whole `signoff sim` command, one ngspice process at a time. Before this change line_tuning took 706 s a corner on the schematic with estimated wires and 827 s on the extracted line with its run lengths raised for ss_hot.

| Run | Commit | Runs (retries) | Simulated | CPU | Wall |
|---|---|---|---|---|---|
| tt, three measured periods | cc6a95e | 47 (0) | 736 ns | 545 s | 9 min 9 s |

# Model cold-lock sweeps

This page is written by `make model-sweep` (bench/model_sweep.py) from the results of its last run.

The sweeps start the real-number model cold, from reset release, at many reference periods, so that the code search meets targets at every place on the coarse ladder and over the whole reference range. At each corner the model bench fits the model from the schematic blocks, and every start at that corner uses that fit.

## Sweeps

The interval sweep moves the target period (the reference period divided by 8) across two coarse intervals of the fitted ladder in steps of 1/20 of an interval, 41 points. An interval is the period step from one coarse code to the next at fine code 0, so the coarse position in the tables counts codes. The two intervals are centred on the middle of the reference range, and where they are wider than the range some points lie outside 75 to 100 MHz. The range sweep runs the reference from 75 to 100 MHz in 1 MHz steps, 26 points.

Each point is started at 8 phases, with the first reference edge 5 ns after time zero plus 0 to 7 eighths of a reference period. Reset is released at 12 ns, CTRL.run is written, and the run lasts 600 reference cycles. A start passes when all of these hold:

- lock is set within 4 µs of reset release and held to the end of the run,
- cal_fail is never raised and no model assertion fails,
- the first window after the search is closed by the reference, and the injected edge lies within ±T/8 of the ring's own edge at osc, where T is the target period,
- the integrator does not carry between the end of the search and the lock that holds.

The first-injection offset is the injected edge at osc minus the time at which the ring's own edge would have come, as a share of T, so it is negative when the reference comes first. A point fails when one of its starts fails. The 4 µs limit is applied at every reference frequency, although the cold_lock row of sign-off is taken at 100 MHz. Points outside 75 to 100 MHz are judged the same way.

## Running the sweeps

Run `make -j3 model-sweep` from the project root, which takes one core for each corner. At each corner it runs the model bench through signoff into build/model-sweep/CORNER/signoff, sweeps with the fit that the bench wrote there, and saves the results in build/model-sweep/CORNER/sweep.json. It then writes this page, and exits with an error when a point fails or a run cannot be read. `make model-sweep-test` runs the tests of the sweep code. CI does not run the sweeps.

## What the sweeps leave out

The sweeps run the model alone, at the three corners of sign-off with each corner's own supply and temperature, and without mismatch. No transistor run checks a point. Every start is a cold start from reset with CTRL.run written once, so standby wakes, relocks, supply ramps and a reference that drifts or jitters are not covered. The window and tracking rules are those of the model at the commit named with each corner.

## Results

### tt

At tt all 67 points pass.

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 72.48 to 104.89 | 3.311 | -0.108 | 0 | 0 | 0 of 328 | 0 |
| range | 26 | 75.00 to 100.00 | 3.184 | +0.102 | 0 | 0 | 0 of 208 | 0 |

Every point passes at every start phase.

Run: `make model-sweep` on 2026-12-23 15:11 UTC at commit a4cb13f, corner tt, with the model fitted from the schematic blocks by the model bench at that corner in the same run (236 s of sweep).

### ss_hot

At ss_hot all 67 points pass.

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 68.14 to 109.76 | 3.564 | +0.112 | 0 | 0 | 0 of 328 | 0 |
| range | 26 | 75.00 to 100.00 | 3.218 | +0.084 | 0 | 0 | 0 of 208 | 0 |

Every point passes at every start phase.

Run: `make model-sweep` on 2026-12-23 15:10 UTC at commit a4cb13f, corner ss_hot, with the model fitted from the schematic blocks by the model bench at that corner in the same run (235 s of sweep).

### ff_cold

At ff_cold all 67 points pass.

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 75.68 to 98.81 | 3.160 | +0.117 | 0 | 0 | 0 of 328 | 0 |
| range | 26 | 75.00 to 100.00 | 3.200 | +0.100 | 0 | 0 | 0 of 208 | 0 |

Every point passes at every start phase.

Run: `make model-sweep` on 2026-12-23 15:12 UTC at commit a4cb13f, corner ff_cold, with the model fitted from the schematic blocks by the model bench at that corner in the same run (240 s of sweep).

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

At tt 60 of the 67 points fail (lock later than 4 µs at 58, first injection outside ±T/8 at 15).

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 72.14 to 105.74 | 5.566 | -0.242 | 0 | 0 | 288 of 328 | 36 |
| range | 26 | 75.00 to 100.00 | 5.253 | -0.202 | 0 | 0 | 192 of 208 | 24 |

| Point | Reference (MHz) | Coarse position | Worst cold lock (µs) | Largest first-injection offset (T) | Reasons (starts) |
|---|---|---|---|---|---|
| interval_02 | 103.290 | 1.39 | 3.601 | +0.130 | first injection outside ±T/8 (8 of 8) |
| interval_03 | 102.109 | 1.44 | 3.789 | -0.149 | first injection outside ±T/8 (8 of 8) |
| interval_07 | 97.641 | 1.64 | 4.137 | -0.121 | lock later than 4 µs (8 of 8) |
| interval_08 | 96.584 | 1.69 | 4.182 | -0.033 | lock later than 4 µs (8 of 8) |
| interval_09 | 95.551 | 1.74 | 4.228 | +0.053 | lock later than 4 µs (8 of 8) |
| interval_10 | 94.539 | 1.79 | 4.337 | -0.149 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_11 | 93.548 | 1.84 | 4.351 | -0.064 | lock later than 4 µs (8 of 8) |
| interval_12 | 92.578 | 1.89 | 4.331 | +0.020 | lock later than 4 µs (8 of 8) |
| interval_13 | 91.627 | 1.94 | 4.475 | -0.145 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_14 | 90.696 | 1.99 | 4.465 | -0.063 | lock later than 4 µs (8 of 8) |
| interval_15 | 89.806 | 2.04 | 4.454 | +0.017 | lock later than 4 µs (8 of 8) |
| interval_16 | 88.935 | 2.09 | 4.508 | +0.094 | lock later than 4 µs (8 of 8) |
| interval_17 | 88.080 | 2.14 | 4.574 | -0.068 | lock later than 4 µs (8 of 8) |
| interval_18 | 87.242 | 2.19 | 4.549 | +0.009 | lock later than 4 µs (8 of 8) |
| interval_19 | 86.420 | 2.24 | 4.095 | -0.242 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_20 | 85.613 | 2.29 | 4.052 | -0.165 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_21 | 84.821 | 2.34 | 4.078 | -0.090 | lock later than 4 µs (8 of 8) |
| interval_22 | 84.044 | 2.39 | 4.068 | -0.015 | lock later than 4 µs (8 of 8) |
| interval_23 | 83.281 | 2.44 | 4.058 | +0.057 | lock later than 4 µs (8 of 8) |
| interval_24 | 82.531 | 2.49 | 4.167 | +0.129 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_25 | 81.795 | 2.54 | 4.327 | -0.160 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_26 | 81.072 | 2.59 | 4.427 | -0.088 | lock later than 4 µs (8 of 8) |
| interval_27 | 80.361 | 2.64 | 4.529 | -0.017 | lock later than 4 µs (8 of 8) |
| interval_28 | 79.663 | 2.69 | 4.456 | +0.052 | lock later than 4 µs (8 of 8) |
| interval_29 | 78.977 | 2.74 | 4.786 | -0.202 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_30 | 78.302 | 2.79 | 4.725 | -0.132 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_31 | 77.639 | 2.84 | 4.842 | -0.063 | lock later than 4 µs (8 of 8) |
| interval_32 | 76.988 | 2.89 | 4.871 | +0.005 | lock later than 4 µs (8 of 8) |
| interval_33 | 76.347 | 2.94 | 4.977 | +0.071 | lock later than 4 µs (8 of 8) |
| interval_34 | 75.716 | 2.99 | 5.071 | +0.137 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_35 | 75.096 | 3.04 | 5.233 | -0.076 | lock later than 4 µs (8 of 8) |
| interval_36 | 74.486 | 3.09 | 5.276 | -0.010 | lock later than 4 µs (8 of 8) |
| interval_37 | 73.886 | 3.14 | 5.400 | +0.054 | lock later than 4 µs (8 of 8) |
| interval_38 | 73.295 | 3.19 | 5.566 | -0.123 | lock later than 4 µs (8 of 8) |
| interval_39 | 72.714 | 3.24 | 5.542 | -0.058 | lock later than 4 µs (8 of 8) |
| interval_40 | 72.142 | 3.29 | 4.838 | -0.179 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_075.0MHz | 75.000 | 3.05 | 5.253 | -0.065 | lock later than 4 µs (8 of 8) |
| range_076.0MHz | 76.000 | 2.97 | 5.013 | +0.107 | lock later than 4 µs (8 of 8) |
| range_077.0MHz | 77.000 | 2.89 | 4.922 | +0.003 | lock later than 4 µs (8 of 8) |
| range_078.0MHz | 78.000 | 2.82 | 4.833 | -0.101 | lock later than 4 µs (8 of 8) |
| range_079.0MHz | 79.000 | 2.74 | 4.683 | +0.118 | lock later than 4 µs (8 of 8) |
| range_080.0MHz | 80.000 | 2.67 | 4.512 | +0.019 | lock later than 4 µs (8 of 8) |
| range_081.0MHz | 81.000 | 2.60 | 4.407 | -0.081 | lock later than 4 µs (8 of 8) |
| range_082.0MHz | 82.000 | 2.53 | 4.353 | +0.179 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_083.0MHz | 83.000 | 2.46 | 4.192 | +0.084 | lock later than 4 µs (8 of 8) |
| range_084.0MHz | 84.000 | 2.40 | 4.071 | -0.011 | lock later than 4 µs (8 of 8) |
| range_085.0MHz | 85.000 | 2.33 | 4.070 | -0.107 | lock later than 4 µs (8 of 8) |
| range_086.0MHz | 86.000 | 2.27 | 4.057 | -0.202 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_087.0MHz | 87.000 | 2.21 | 4.585 | +0.031 | lock later than 4 µs (8 of 8) |
| range_088.0MHz | 88.000 | 2.15 | 4.601 | -0.061 | lock later than 4 µs (8 of 8) |
| range_089.0MHz | 89.000 | 2.09 | 4.504 | +0.088 | lock later than 4 µs (8 of 8) |
| range_090.0MHz | 90.000 | 2.03 | 4.478 | -0.001 | lock later than 4 µs (8 of 8) |
| range_091.0MHz | 91.000 | 1.98 | 4.506 | -0.090 | lock later than 4 µs (8 of 8) |
| range_092.0MHz | 92.000 | 1.93 | 4.315 | +0.070 | lock later than 4 µs (8 of 8) |
| range_093.0MHz | 93.000 | 1.87 | 4.344 | -0.016 | lock later than 4 µs (8 of 8) |
| range_094.0MHz | 94.000 | 1.82 | 4.351 | -0.103 | lock later than 4 µs (8 of 8) |
| range_095.0MHz | 95.000 | 1.77 | 4.179 | +0.099 | lock later than 4 µs (8 of 8) |
| range_096.0MHz | 96.000 | 1.72 | 4.135 | +0.016 | lock later than 4 µs (8 of 8) |
| range_097.0MHz | 97.000 | 1.68 | 4.134 | -0.067 | lock later than 4 µs (8 of 8) |
| range_098.0MHz | 98.000 | 1.63 | 4.081 | -0.150 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |

Run: `make model-sweep` on 2026-12-22 17:47 UTC at commit 053e336, corner tt, with the model fitted from the schematic blocks by the model bench at that corner in the same run (147 s of sweep).

### ss_hot

At ss_hot 30 of the 67 points fail (no lock held to the end at 5, lock later than 4 µs at 20, first window timed out at 5, first injection outside ±T/8 at 10).

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 64.95 to 120.14 | no lock | -0.185 | 0 | 0 | 184 of 328 | 23 |
| range | 26 | 75.00 to 100.00 | no lock | -0.148 | 0 | 0 | 56 of 208 | 7 |

| Point | Reference (MHz) | Coarse position | Worst cold lock (µs) | Largest first-injection offset (T) | Reasons (starts) |
|---|---|---|---|---|---|
| interval_00 | 120.141 | 0.00 | no lock | none | no lock held to the end (8 of 8), first window timed out (8 of 8) |
| interval_02 | 114.691 | 0.10 | 2.371 | +0.129 | first injection outside ±T/8 (8 of 8) |
| interval_03 | 112.147 | 0.15 | no lock | none | no lock held to the end (8 of 8), first window timed out (8 of 8) |
| interval_05 | 107.384 | 0.25 | no lock | none | no lock held to the end (8 of 8), first window timed out (8 of 8) |
| interval_21 | 80.420 | 1.05 | 3.568 | -0.139 | first injection outside ±T/8 (8 of 8) |
| interval_23 | 78.453 | 1.15 | 3.773 | -0.150 | first injection outside ±T/8 (8 of 8) |
| interval_24 | 77.505 | 1.20 | 4.593 | -0.173 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_25 | 76.579 | 1.25 | 4.570 | -0.075 | lock later than 4 µs (8 of 8) |
| interval_26 | 75.676 | 1.30 | 4.678 | +0.020 | lock later than 4 µs (8 of 8) |
| interval_27 | 74.794 | 1.35 | 4.773 | +0.113 | lock later than 4 µs (8 of 8) |
| interval_28 | 73.931 | 1.40 | 5.005 | -0.133 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_29 | 73.089 | 1.45 | 5.076 | -0.040 | lock later than 4 µs (8 of 8) |
| interval_30 | 72.266 | 1.50 | 5.162 | +0.051 | lock later than 4 µs (8 of 8) |
| interval_31 | 71.461 | 1.55 | 5.360 | -0.169 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_32 | 70.673 | 1.60 | 5.432 | -0.079 | lock later than 4 µs (8 of 8) |
| interval_33 | 69.903 | 1.65 | 5.535 | +0.009 | lock later than 4 µs (8 of 8) |
| interval_34 | 69.149 | 1.70 | 5.986 | -0.185 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_35 | 68.412 | 1.75 | 6.050 | -0.097 | lock later than 4 µs (8 of 8) |
| interval_36 | 67.690 | 1.80 | 6.011 | -0.012 | lock later than 4 µs (8 of 8) |
| interval_37 | 66.983 | 1.85 | 5.970 | +0.072 | lock later than 4 µs (8 of 8) |
| interval_38 | 66.291 | 1.90 | 6.108 | -0.096 | lock later than 4 µs (8 of 8) |
| interval_39 | 65.613 | 1.95 | 6.202 | -0.013 | lock later than 4 µs (8 of 8) |
| interval_40 | 64.949 | 2.00 | 6.389 | -0.176 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_075.0MHz | 75.000 | 1.34 | 4.787 | +0.092 | lock later than 4 µs (8 of 8) |
| range_076.0MHz | 76.000 | 1.28 | 4.710 | -0.014 | lock later than 4 µs (8 of 8) |
| range_077.0MHz | 77.000 | 1.23 | 4.649 | -0.119 | lock later than 4 µs (8 of 8) |
| range_085.0MHz | 85.000 | 0.87 | 3.340 | -0.148 | first injection outside ±T/8 (8 of 8) |
| range_091.0MHz | 91.000 | 0.67 | no lock | none | no lock held to the end (8 of 8), first window timed out (8 of 8) |
| range_094.0MHz | 94.000 | 0.59 | 3.032 | -0.144 | first injection outside ±T/8 (8 of 8) |
| range_098.0MHz | 98.000 | 0.48 | no lock | none | no lock held to the end (8 of 8), first window timed out (8 of 8) |

Run: `make model-sweep` on 2026-12-22 17:47 UTC at commit 053e336, corner ss_hot, with the model fitted from the schematic blocks by the model bench at that corner in the same run (149 s of sweep).

### ff_cold

At ff_cold 47 of the 67 points fail (lock later than 4 µs at 42, first injection outside ±T/8 at 8).

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 75.12 to 99.80 | 4.899 | -0.197 | 0 | 0 | 240 of 328 | 30 |
| range | 26 | 75.00 to 100.00 | 5.320 | -0.150 | 0 | 0 | 136 of 208 | 17 |

| Point | Reference (MHz) | Coarse position | Worst cold lock (µs) | Largest first-injection offset (T) | Reasons (starts) |
|---|---|---|---|---|---|
| interval_00 | 99.797 | 3.25 | 3.506 | -0.197 | first injection outside ±T/8 (8 of 8) |
| interval_01 | 99.002 | 3.30 | 3.515 | -0.132 | first injection outside ±T/8 (8 of 8) |
| interval_06 | 95.208 | 3.55 | 3.676 | -0.137 | first injection outside ±T/8 (8 of 8) |
| interval_14 | 89.708 | 3.95 | 4.024 | +0.053 | lock later than 4 µs (8 of 8) |
| interval_15 | 89.064 | 4.00 | 4.074 | +0.110 | lock later than 4 µs (8 of 8) |
| interval_16 | 88.408 | 4.05 | 4.161 | -0.081 | lock later than 4 µs (8 of 8) |
| interval_17 | 87.761 | 4.10 | 4.215 | -0.022 | lock later than 4 µs (8 of 8) |
| interval_18 | 87.123 | 4.15 | 4.211 | +0.036 | lock later than 4 µs (8 of 8) |
| interval_19 | 86.495 | 4.20 | 4.334 | +0.094 | lock later than 4 µs (8 of 8) |
| interval_20 | 85.876 | 4.25 | 4.785 | -0.066 | lock later than 4 µs (8 of 8) |
| interval_21 | 85.265 | 4.30 | 4.092 | -0.142 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_22 | 84.663 | 4.35 | 4.074 | -0.084 | lock later than 4 µs (8 of 8) |
| interval_23 | 84.070 | 4.40 | 4.055 | -0.028 | lock later than 4 µs (8 of 8) |
| interval_24 | 83.485 | 4.45 | 4.072 | +0.028 | lock later than 4 µs (8 of 8) |
| interval_25 | 82.907 | 4.50 | 4.064 | +0.083 | lock later than 4 µs (8 of 8) |
| interval_26 | 82.338 | 4.55 | 4.165 | +0.138 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_27 | 81.777 | 4.60 | 4.328 | -0.106 | lock later than 4 µs (8 of 8) |
| interval_28 | 81.223 | 4.65 | 4.296 | -0.051 | lock later than 4 µs (8 of 8) |
| interval_29 | 80.677 | 4.70 | 4.276 | +0.003 | lock later than 4 µs (8 of 8) |
| interval_30 | 80.138 | 4.75 | 4.354 | +0.057 | lock later than 4 µs (8 of 8) |
| interval_31 | 79.606 | 4.80 | 4.358 | +0.110 | lock later than 4 µs (8 of 8) |
| interval_32 | 79.081 | 4.85 | 4.463 | -0.107 | lock later than 4 µs (8 of 8) |
| interval_33 | 78.563 | 4.90 | 4.518 | -0.054 | lock later than 4 µs (8 of 8) |
| interval_34 | 78.052 | 4.95 | 4.586 | -0.002 | lock later than 4 µs (8 of 8) |
| interval_35 | 77.547 | 5.00 | 4.552 | +0.050 | lock later than 4 µs (8 of 8) |
| interval_36 | 77.049 | 5.05 | 4.607 | +0.101 | lock later than 4 µs (8 of 8) |
| interval_37 | 76.557 | 5.10 | 4.793 | -0.083 | lock later than 4 µs (8 of 8) |
| interval_38 | 76.071 | 5.15 | 4.785 | -0.032 | lock later than 4 µs (8 of 8) |
| interval_39 | 75.592 | 5.20 | 4.868 | +0.018 | lock later than 4 µs (8 of 8) |
| interval_40 | 75.118 | 5.25 | 4.899 | +0.068 | lock later than 4 µs (8 of 8) |
| range_075.0MHz | 75.000 | 5.26 | 5.320 | +0.081 | lock later than 4 µs (8 of 8) |
| range_076.0MHz | 76.000 | 5.16 | 4.815 | -0.025 | lock later than 4 µs (8 of 8) |
| range_077.0MHz | 77.000 | 5.06 | 4.688 | +0.106 | lock later than 4 µs (8 of 8) |
| range_078.0MHz | 78.000 | 4.96 | 4.474 | +0.004 | lock later than 4 µs (8 of 8) |
| range_079.0MHz | 79.000 | 4.86 | 4.442 | -0.099 | lock later than 4 µs (8 of 8) |
| range_080.0MHz | 80.000 | 4.77 | 4.337 | +0.071 | lock later than 4 µs (8 of 8) |
| range_081.0MHz | 81.000 | 4.67 | 4.222 | -0.029 | lock later than 4 µs (8 of 8) |
| range_082.0MHz | 82.000 | 4.58 | 4.255 | -0.128 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_083.0MHz | 83.000 | 4.49 | 4.144 | +0.074 | lock later than 4 µs (8 of 8) |
| range_084.0MHz | 84.000 | 4.41 | 4.047 | -0.021 | lock later than 4 µs (8 of 8) |
| range_085.0MHz | 85.000 | 4.32 | 4.046 | -0.117 | lock later than 4 µs (8 of 8) |
| range_086.0MHz | 86.000 | 4.24 | 4.383 | -0.078 | lock later than 4 µs (8 of 8) |
| range_087.0MHz | 87.000 | 4.16 | 4.240 | +0.047 | lock later than 4 µs (8 of 8) |
| range_088.0MHz | 88.000 | 4.08 | 4.215 | -0.044 | lock later than 4 µs (8 of 8) |
| range_089.0MHz | 89.000 | 4.01 | 4.077 | +0.115 | lock later than 4 µs (8 of 8) |
| range_092.0MHz | 92.000 | 3.78 | 3.891 | -0.150 | first injection outside ±T/8 (8 of 8) |
| range_099.0MHz | 99.000 | 3.30 | 3.515 | -0.132 | first injection outside ±T/8 (8 of 8) |

Run: `make model-sweep` on 2026-12-22 17:47 UTC at commit 053e336, corner ff_cold, with the model fitted from the schematic blocks by the model bench at that corner in the same run (147 s of sweep).

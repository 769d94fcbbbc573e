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

At tt 61 of the 67 points fail (lock later than 4 µs at 59, first injection outside ±T/8 at 14).

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 72.16 to 105.67 | 5.579 | -0.205 | 0 | 0 | 288 of 328 | 36 |
| range | 26 | 75.00 to 100.00 | 5.200 | -0.191 | 0 | 0 | 200 of 208 | 25 |

| Point | Reference (MHz) | Coarse position | Worst cold lock (µs) | Largest first-injection offset (T) | Reasons (starts) |
|---|---|---|---|---|---|
| interval_02 | 103.235 | 1.43 | 3.670 | -0.191 | first injection outside ±T/8 (8 of 8) |
| interval_06 | 98.680 | 1.63 | 4.083 | -0.165 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_07 | 97.603 | 1.68 | 4.139 | -0.076 | lock later than 4 µs (8 of 8) |
| interval_08 | 96.549 | 1.73 | 4.153 | +0.012 | lock later than 4 µs (8 of 8) |
| interval_09 | 95.518 | 1.78 | 4.145 | +0.097 | lock later than 4 µs (8 of 8) |
| interval_10 | 94.509 | 1.83 | 4.306 | -0.109 | lock later than 4 µs (8 of 8) |
| interval_11 | 93.521 | 1.88 | 4.298 | -0.024 | lock later than 4 µs (8 of 8) |
| interval_12 | 92.553 | 1.93 | 4.300 | +0.059 | lock later than 4 µs (8 of 8) |
| interval_13 | 91.605 | 1.98 | 4.465 | -0.109 | lock later than 4 µs (8 of 8) |
| interval_14 | 90.692 | 2.03 | 4.477 | -0.028 | lock later than 4 µs (8 of 8) |
| interval_15 | 89.805 | 2.08 | 4.432 | +0.050 | lock later than 4 µs (8 of 8) |
| interval_16 | 88.936 | 2.13 | 4.553 | -0.115 | lock later than 4 µs (8 of 8) |
| interval_17 | 88.084 | 2.18 | 4.574 | -0.037 | lock later than 4 µs (8 of 8) |
| interval_18 | 87.248 | 2.23 | 4.561 | +0.039 | lock later than 4 µs (8 of 8) |
| interval_19 | 86.428 | 2.28 | 4.049 | -0.196 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_20 | 85.622 | 2.33 | 4.028 | -0.120 | lock later than 4 µs (8 of 8) |
| interval_21 | 84.832 | 2.38 | 4.031 | -0.045 | lock later than 4 µs (8 of 8) |
| interval_22 | 84.056 | 2.43 | 4.056 | +0.029 | lock later than 4 µs (8 of 8) |
| interval_23 | 83.295 | 2.48 | 4.129 | +0.101 | lock later than 4 µs (8 of 8) |
| interval_24 | 82.547 | 2.53 | 4.300 | -0.194 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_25 | 81.812 | 2.58 | 4.338 | -0.121 | lock later than 4 µs (8 of 8) |
| interval_26 | 81.090 | 2.63 | 4.377 | -0.050 | lock later than 4 µs (8 of 8) |
| interval_27 | 80.381 | 2.68 | 4.503 | +0.021 | lock later than 4 µs (8 of 8) |
| interval_28 | 79.684 | 2.73 | 4.517 | +0.090 | lock later than 4 µs (8 of 8) |
| interval_29 | 78.999 | 2.78 | 4.759 | -0.168 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_30 | 78.326 | 2.83 | 4.826 | -0.098 | lock later than 4 µs (8 of 8) |
| interval_31 | 77.664 | 2.88 | 4.777 | -0.030 | lock later than 4 µs (8 of 8) |
| interval_32 | 77.013 | 2.93 | 4.934 | +0.037 | lock later than 4 µs (8 of 8) |
| interval_33 | 76.373 | 2.98 | 4.988 | +0.103 | lock later than 4 µs (8 of 8) |
| interval_34 | 75.743 | 3.03 | 5.149 | -0.113 | lock later than 4 µs (8 of 8) |
| interval_35 | 75.121 | 3.08 | 5.231 | -0.046 | lock later than 4 µs (8 of 8) |
| interval_36 | 74.510 | 3.13 | 5.315 | +0.019 | lock later than 4 µs (8 of 8) |
| interval_37 | 73.908 | 3.18 | 5.480 | +0.084 | lock later than 4 µs (8 of 8) |
| interval_38 | 73.316 | 3.23 | 5.579 | -0.095 | lock later than 4 µs (8 of 8) |
| interval_39 | 72.734 | 3.28 | 4.840 | -0.205 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_40 | 72.161 | 3.33 | 4.823 | -0.140 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_075.0MHz | 75.000 | 3.09 | 5.200 | -0.033 | lock later than 4 µs (8 of 8) |
| range_076.0MHz | 76.000 | 3.01 | 5.092 | +0.142 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_077.0MHz | 77.000 | 2.93 | 4.883 | +0.039 | lock later than 4 µs (8 of 8) |
| range_078.0MHz | 78.000 | 2.85 | 4.794 | -0.065 | lock later than 4 µs (8 of 8) |
| range_079.0MHz | 79.000 | 2.78 | 4.797 | -0.168 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_080.0MHz | 80.000 | 2.71 | 4.524 | +0.058 | lock later than 4 µs (8 of 8) |
| range_081.0MHz | 81.000 | 2.64 | 4.444 | -0.041 | lock later than 4 µs (8 of 8) |
| range_082.0MHz | 82.000 | 2.57 | 4.353 | -0.140 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_083.0MHz | 83.000 | 2.50 | 4.192 | +0.129 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_084.0MHz | 84.000 | 2.43 | 4.059 | +0.034 | lock later than 4 µs (8 of 8) |
| range_085.0MHz | 85.000 | 2.37 | 4.058 | -0.061 | lock later than 4 µs (8 of 8) |
| range_086.0MHz | 86.000 | 2.31 | 3.999 | -0.156 | first injection outside ±T/8 (8 of 8) |
| range_087.0MHz | 87.000 | 2.25 | 4.976 | +0.061 | lock later than 4 µs (8 of 8) |
| range_088.0MHz | 88.000 | 2.19 | 4.601 | -0.030 | lock later than 4 µs (8 of 8) |
| range_089.0MHz | 89.000 | 2.13 | 4.594 | -0.121 | lock later than 4 µs (8 of 8) |
| range_090.0MHz | 90.000 | 2.07 | 4.456 | +0.033 | lock later than 4 µs (8 of 8) |
| range_091.0MHz | 91.000 | 2.01 | 4.451 | -0.056 | lock later than 4 µs (8 of 8) |
| range_092.0MHz | 92.000 | 1.96 | 4.315 | +0.106 | lock later than 4 µs (8 of 8) |
| range_093.0MHz | 93.000 | 1.91 | 4.312 | +0.021 | lock later than 4 µs (8 of 8) |
| range_094.0MHz | 94.000 | 1.86 | 4.319 | -0.065 | lock later than 4 µs (8 of 8) |
| range_095.0MHz | 95.000 | 1.81 | 4.316 | -0.151 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_096.0MHz | 96.000 | 1.76 | 4.145 | +0.057 | lock later than 4 µs (8 of 8) |
| range_097.0MHz | 97.000 | 1.71 | 4.134 | -0.026 | lock later than 4 µs (8 of 8) |
| range_098.0MHz | 98.000 | 1.66 | 4.122 | -0.108 | lock later than 4 µs (8 of 8) |
| range_099.0MHz | 99.000 | 1.62 | 4.030 | -0.191 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |

Run: `make model-sweep` on 2026-12-22 16:43 UTC at commit 41ccd80, corner tt, with the model fitted from the schematic blocks by the model bench at that corner in the same run (152 s of sweep).

### ss_hot

At ss_hot 30 of the 67 points fail (lock later than 4 µs at 21, first injection outside ±T/8 at 14).

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 65.41 to 121.39 | 6.145 | -0.190 | 0 | 0 | 176 of 328 | 22 |
| range | 26 | 75.00 to 100.00 | 4.773 | -0.171 | 0 | 0 | 64 of 208 | 8 |

| Point | Reference (MHz) | Coarse position | Worst cold lock (µs) | Largest first-injection offset (T) | Reasons (starts) |
|---|---|---|---|---|---|
| interval_05 | 108.423 | 0.25 | 2.472 | +0.187 | first injection outside ±T/8 (8 of 8) |
| interval_10 | 97.962 | 0.50 | 2.878 | -0.133 | first injection outside ±T/8 (8 of 8) |
| interval_12 | 94.322 | 0.60 | 3.011 | -0.131 | first injection outside ±T/8 (8 of 8) |
| interval_14 | 90.942 | 0.70 | 3.068 | -0.129 | first injection outside ±T/8 (8 of 8) |
| interval_16 | 87.797 | 0.80 | 3.199 | -0.128 | first injection outside ±T/8 (8 of 8) |
| interval_24 | 78.125 | 1.20 | 4.595 | -0.184 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_25 | 77.187 | 1.25 | 4.612 | -0.086 | lock later than 4 µs (8 of 8) |
| interval_26 | 76.271 | 1.30 | 4.641 | +0.010 | lock later than 4 µs (8 of 8) |
| interval_27 | 75.377 | 1.35 | 4.696 | +0.103 | lock later than 4 µs (8 of 8) |
| interval_28 | 74.503 | 1.40 | 5.020 | -0.149 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_29 | 73.650 | 1.45 | 5.010 | -0.056 | lock later than 4 µs (8 of 8) |
| interval_30 | 72.816 | 1.50 | 4.999 | +0.035 | lock later than 4 µs (8 of 8) |
| interval_31 | 72.000 | 1.55 | 5.320 | -0.190 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_32 | 71.203 | 1.60 | 5.377 | -0.099 | lock later than 4 µs (8 of 8) |
| interval_33 | 70.423 | 1.65 | 5.465 | -0.011 | lock later than 4 µs (8 of 8) |
| interval_34 | 69.660 | 1.70 | 5.497 | +0.076 | lock later than 4 µs (8 of 8) |
| interval_35 | 68.913 | 1.75 | 6.006 | -0.120 | lock later than 4 µs (8 of 8) |
| interval_36 | 68.182 | 1.80 | 5.939 | -0.034 | lock later than 4 µs (8 of 8) |
| interval_37 | 67.467 | 1.85 | 5.928 | +0.050 | lock later than 4 µs (8 of 8) |
| interval_38 | 66.766 | 1.90 | 6.125 | -0.121 | lock later than 4 µs (8 of 8) |
| interval_39 | 66.080 | 1.95 | 6.098 | -0.037 | lock later than 4 µs (8 of 8) |
| interval_40 | 65.408 | 2.00 | 6.145 | +0.044 | lock later than 4 µs (8 of 8) |
| range_075.0MHz | 75.000 | 1.37 | 4.773 | +0.143 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_076.0MHz | 76.000 | 1.32 | 4.723 | +0.038 | lock later than 4 µs (8 of 8) |
| range_077.0MHz | 77.000 | 1.26 | 4.597 | -0.067 | lock later than 4 µs (8 of 8) |
| range_078.0MHz | 78.000 | 1.21 | 4.628 | -0.171 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_088.0MHz | 88.000 | 0.79 | 3.169 | -0.147 | first injection outside ±T/8 (8 of 8) |
| range_091.0MHz | 91.000 | 0.70 | 3.055 | -0.135 | first injection outside ±T/8 (8 of 8) |
| range_095.0MHz | 95.000 | 0.58 | 3.031 | -0.154 | first injection outside ±T/8 (8 of 8) |
| range_098.0MHz | 98.000 | 0.50 | 2.857 | -0.136 | first injection outside ±T/8 (8 of 8) |

Run: `make model-sweep` on 2026-12-22 16:43 UTC at commit 41ccd80, corner ss_hot, with the model fitted from the schematic blocks by the model bench at that corner in the same run (157 s of sweep).

### ff_cold

At ff_cold 47 of the 67 points fail (lock later than 4 µs at 42, first injection outside ±T/8 at 10).

| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | Starts with a carry | Starts with cal_fail | Failing starts | Failing points |
|---|---|---|---|---|---|---|---|---|
| interval | 41 | 75.14 to 99.76 | 4.937 | -0.168 | 0 | 0 | 240 of 328 | 30 |
| range | 26 | 75.00 to 100.00 | 4.818 | -0.187 | 0 | 0 | 136 of 208 | 17 |

| Point | Reference (MHz) | Coarse position | Worst cold lock (µs) | Largest first-injection offset (T) | Reasons (starts) |
|---|---|---|---|---|---|
| interval_00 | 99.758 | 3.29 | 3.528 | -0.155 | first injection outside ±T/8 (8 of 8) |
| interval_05 | 95.881 | 3.54 | 3.671 | -0.160 | first injection outside ±T/8 (8 of 8) |
| interval_10 | 92.295 | 3.79 | 3.835 | -0.146 | first injection outside ±T/8 (8 of 8) |
| interval_14 | 89.614 | 3.99 | 4.062 | +0.090 | lock later than 4 µs (8 of 8) |
| interval_15 | 88.958 | 4.04 | 4.124 | -0.105 | lock later than 4 µs (8 of 8) |
| interval_16 | 88.308 | 4.09 | 4.211 | -0.046 | lock later than 4 µs (8 of 8) |
| interval_17 | 87.668 | 4.14 | 4.242 | +0.012 | lock later than 4 µs (8 of 8) |
| interval_18 | 87.037 | 4.19 | 4.250 | +0.070 | lock later than 4 µs (8 of 8) |
| interval_19 | 86.415 | 4.24 | 4.373 | -0.093 | lock later than 4 µs (8 of 8) |
| interval_20 | 85.802 | 4.29 | 4.031 | -0.168 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_21 | 85.198 | 4.34 | 4.072 | -0.110 | lock later than 4 µs (8 of 8) |
| interval_22 | 84.602 | 4.39 | 4.042 | -0.054 | lock later than 4 µs (8 of 8) |
| interval_23 | 84.014 | 4.44 | 4.058 | +0.002 | lock later than 4 µs (8 of 8) |
| interval_24 | 83.434 | 4.49 | 4.098 | +0.057 | lock later than 4 µs (8 of 8) |
| interval_25 | 82.863 | 4.54 | 4.163 | +0.112 | lock later than 4 µs (8 of 8) |
| interval_26 | 82.299 | 4.59 | 4.228 | -0.136 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_27 | 81.742 | 4.64 | 4.257 | -0.081 | lock later than 4 µs (8 of 8) |
| interval_28 | 81.194 | 4.69 | 4.211 | -0.027 | lock later than 4 µs (8 of 8) |
| interval_29 | 80.652 | 4.74 | 4.252 | +0.027 | lock later than 4 µs (8 of 8) |
| interval_30 | 80.118 | 4.79 | 4.281 | +0.080 | lock later than 4 µs (8 of 8) |
| interval_31 | 79.590 | 4.84 | 4.397 | +0.132 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| interval_32 | 79.070 | 4.89 | 4.489 | -0.089 | lock later than 4 µs (8 of 8) |
| interval_33 | 78.556 | 4.94 | 4.569 | -0.036 | lock later than 4 µs (8 of 8) |
| interval_34 | 78.049 | 4.99 | 4.522 | +0.016 | lock later than 4 µs (8 of 8) |
| interval_35 | 77.549 | 5.04 | 4.577 | +0.067 | lock later than 4 µs (8 of 8) |
| interval_36 | 77.055 | 5.09 | 4.749 | +0.117 | lock later than 4 µs (8 of 8) |
| interval_37 | 76.567 | 5.14 | 4.780 | -0.070 | lock later than 4 µs (8 of 8) |
| interval_38 | 76.085 | 5.19 | 4.810 | -0.020 | lock later than 4 µs (8 of 8) |
| interval_39 | 75.610 | 5.24 | 4.840 | +0.031 | lock later than 4 µs (8 of 8) |
| interval_40 | 75.140 | 5.29 | 4.937 | +0.080 | lock later than 4 µs (8 of 8) |
| range_075.0MHz | 75.000 | 5.30 | 4.733 | -0.168 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_076.0MHz | 76.000 | 5.19 | 4.815 | -0.011 | lock later than 4 µs (8 of 8) |
| range_077.0MHz | 77.000 | 5.09 | 4.818 | -0.116 | lock later than 4 µs (8 of 8) |
| range_078.0MHz | 78.000 | 4.99 | 4.512 | +0.021 | lock later than 4 µs (8 of 8) |
| range_079.0MHz | 79.000 | 4.89 | 4.430 | -0.082 | lock later than 4 µs (8 of 8) |
| range_080.0MHz | 80.000 | 4.80 | 4.299 | +0.091 | lock later than 4 µs (8 of 8) |
| range_081.0MHz | 81.000 | 4.70 | 4.222 | -0.008 | lock later than 4 µs (8 of 8) |
| range_082.0MHz | 82.000 | 4.61 | 4.292 | -0.107 | lock later than 4 µs (8 of 8) |
| range_083.0MHz | 83.000 | 4.52 | 4.059 | +0.099 | lock later than 4 µs (8 of 8) |
| range_084.0MHz | 84.000 | 4.44 | 4.035 | +0.004 | lock later than 4 µs (8 of 8) |
| range_085.0MHz | 85.000 | 4.35 | 4.034 | -0.092 | lock later than 4 µs (8 of 8) |
| range_086.0MHz | 86.000 | 4.27 | 4.057 | -0.187 | lock later than 4 µs (8 of 8), first injection outside ±T/8 (8 of 8) |
| range_087.0MHz | 87.000 | 4.19 | 4.240 | +0.073 | lock later than 4 µs (8 of 8) |
| range_088.0MHz | 88.000 | 4.11 | 4.237 | -0.018 | lock later than 4 µs (8 of 8) |
| range_089.0MHz | 89.000 | 4.03 | 4.179 | -0.109 | lock later than 4 µs (8 of 8) |
| range_096.0MHz | 96.000 | 3.53 | 3.614 | -0.170 | first injection outside ±T/8 (8 of 8) |
| range_100.0MHz | 100.000 | 3.27 | 3.469 | -0.175 | first injection outside ±T/8 (8 of 8) |

Run: `make model-sweep` on 2026-12-22 16:44 UTC at commit 41ccd80, corner ff_cold, with the model fitted from the schematic blocks by the model bench at that corner in the same run (154 s of sweep).

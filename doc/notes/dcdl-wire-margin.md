# Delay line margin with doubled wire loads

## Run

An extracted ring can run well below its bare schematic, so before the line is drawn, line_tuning was run at ss_hot with every estimated wire load inside the delay line doubled: the ccw_ capacitors of coarse_line and fine_stage (11 of them), on a copy of the tracked tree (the make target line-wire-x2 of that commit, outside CI, removed once the line lost its estimated wire loads; folder build/line-wire-x2, signoff sim run of 2026-12-23 at commit a4cb13f, schematic). The core's wires on osc, ring and gate and the other blocks are unchanged.

| Figure at ss_hot | Wire loads as estimated (CI run of cc5091a) | Wire loads doubled |
|---|---|---|
| code (0, 0), f_code0_mhz | 996.3 MHz | 885.9 MHz |
| range_low, f_min_mhz | 142.1 MHz | 120.7 MHz |
| coarse_overlap, overlap_min_pct | 35.6% | 24.1% |
| coarse step | 203.7 ps | 246.4 ps |
| fine LSB | 2.72 ps | 2.70 ps |
| 800 MHz code | (0, 91) | (0, 45) |
| osc lowest high / highest low level | 99.4% / 3.9% | 99.4% / 3.7% |
| ring duty at band codes | 49.9 to 53.9% | 52.2 to 55.6% |

## Reading

Code (0, 0) stays above 800 MHz with twice the estimated wires, so the fixed path, its drive and the place of the fine array were not changed before drawing. The margin that the drawn line needs is in the coarse overlap instead: the wires of the coarse elements lengthen the coarse step by 21% while the fine LSB is unchanged, so the overlap at ss_hot falls under the 25% of coarse_overlap. The drawn line must therefore keep its element wires near the estimate (6 um for next and r, 3 um for x), or the fine range must grow, which costs (0, 0) frequency. The extracted line decides; no figure of the drawn line exists yet.

## Cause and fix

No failure yet; this run sets what the layout must hold. The fix, if the extraction shows the overlap short, is a wider fine unit on osc (the fine range) before any change of the coarse elements.

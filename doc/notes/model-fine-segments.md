# Model: a fine segment weighs about 20 units

## Cause

The fine code is 15 units (fine mod 16) and 15 segments (fine / 16), and a segment switches 16 units' worth of capacitance. On the extracted line a segment slows the ring by about 20 units, so each step from 16k + 15 to 16k + 16 is about 5 units long. The model's shape has knots only at whole segments (32, 64, 128, 192, 224), so it spreads that excess over every code between them, and its fine LSB is about 1.25 units near the lock code.

The open ring (line_tuning deck, extracted line, model bench runs of branch model-19 with the unit points, 2026-12-24) gives:

| Corner, coarse | Segment | Unit | Segment in units | Step from 16k + 15 to 16k + 16 | The same at the eighth edge |
|---|---|---|---|---|---|
| tt, 0 | 40.5 ps | 2.03 ps | 20.0 | 10.1 ps | 81 ps |
| tt, 1 | 37.0 ps | 1.76 ps | 21.0 | 10.6 ps | 85 ps |
| ss_hot, 0 | 52.5 ps | 2.53 ps | 20.8 | 14.6 ps | 117 ps |
| ff_cold, 2 | 28.7 ps | 1.40 ps | 20.5 | 7.7 ps | 62 ps |

The segment is half of the open-ring change from fine 32 to 64, and the unit is a fifteenth of the change from 32 to 47. The transistor loop shows the same step. In the clean-clone CI run of de66b0f the own eighth edge drops by 86 ps at tt and by 70 ps at ff_cold in the cycle in which the relock passes the code from 48 to 47 (tt) and from 64 to 63 (ff_cold). At ss_hot the relock from fine 41 to 37 passes no segment boundary, so no such drop appears. These single drops make up about 20 points of model_error_pct at tt and ff_cold.

## Fix

`bench/model.py --segments` also measures fine 47, 143 and 239 at the shaping coarse code, and the fit then puts two knots on every segment (16k and 16k + 15). The unit is interpolated between the three unit points, and the segment share between the segment knots. The model then shows the drop, but it also shows the 80 ps limit cycle whenever its lock code lies at a segment boundary. Whether it does depends on about 5 ps of the detector's threshold. In the fit of the model bench run at tt of this branch, the cold start locked at (1, 48), cycled across the boundary from 48 to 47 (model_dj_pp_ps 75.5 ps) and gave a track_bw_ratio of 0.16 against the limit of 0.1, while the transistor loop cycled between 48 and 49. With the stepped shape put into the landed fits of the model bench runs at commit f1425f2 (the unit points from earlier runs of the branch that measured them at the same coarse codes), the cold start at tt locks at (1, 48) and gives a track_bw_ratio of 0.104, and at ss_hot it never locks: the trial steps of 8 fine codes at coarse 0 (24 to 56) cross segment boundaries and are repeated four times, and the logic raises cal_fail within the 6 µs run. An earlier run of the branch with the stepped shape failed the same way at ss_hot, and a later one with other injection figures locked in 1.97 µs. ff_cold locks in 2.36 µs with a track_bw_ratio of 0.064. The default fit therefore keeps the knots at whole segments, and the loop bench and CI do not use `--segments`.

The step is a property of the fine stage, not of the model. A lock point at a segment boundary would show the same limit cycle on transistors, and a cold start on transistors is exposed to the same calibration failure, which the model with whole-segment knots cannot show. Not mended yet: the segment's capacitance must be brought to 16 units at every corner, or the logic must keep the lock code away from a boundary.

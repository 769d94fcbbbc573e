# Model: relock agreement with the transistor loop

## Cause

model_agreement compares the model's relock after standby with the transistor loop's, from four fine steps above each one's own lock code with the reference 150 ps late. In the clean-clone CI run of de66b0f it was 30.9, 11.1 and 28.5% at tt, ss_hot and ff_cold, against the limit of 20%. The fit took the detector and the injection at the lock code of the line alone and the restart frame and the tap lead from the restart run, all at coarse 0 at tt, while the logic's search settles at coarse 1 there. The injection runs of the loop bench's lock-code check at (1, 45), (1, 47) and (1, 50) at tt gave an injection delay of 226 to 237 ps, against 319 ps at (0, 171) in the fit, so the model's parameters at tt did not belong to the code that the loop runs at.

## Attempts

Each attempt was judged without a new transistor run. The model's relock from four steps above its own cold-start lock code, with the reference 150 ps late, was compared with `compare_response` against the transistor phase error by cycle that the loop bench printed in the CI run of de66b0f (`spec/loop/CORNER/command.log`), over the first 10 and 24 cycles. The first row repeats that run's fits in the same way. Its 24-cycle figures differ from the loop bench's by up to 0.2 points, because the printed transistor errors are rounded to 1 ps.

| Fit | tt, 10 / 24 cycles | ss_hot | ff_cold | Model rows |
|---|---|---|---|---|
| CI run of de66b0f | 29.9 / 30.7% | 15.3 / 11.1% | 35.8 / 28.6% | met |
| 1. Detector, injection, restart frame and tap lead at the search's coarse code, line scaled to the loaded ring, tap lead of the frame's edges | 35.5 / 24.5% | 23.2 / 17.8% | 35.5 / 28.6% | not run as a bench |
| 1 with the fine shape stepped at every segment | 37.4 / 34.8% | 11.0 / 9.0% | 50.0 / 44.8% | not run as a bench |
| 2. As 1, with the tap lead of the own eighth edge (the landed fit) | 63.7 / 41.8% | 5.2 / 5.5% | 28.2 / 24.8% | met |
| 2 with the fine shape stepped at every segment | 33.5 / 35.8% | 12.4 / 9.7% | 40.2 / 31.3% | track_bw_ratio 0.16 at tt |

The landed fit's figures come from the model bench runs `signoff sim ... model --corner CORNER --out build/model-CORNER` of branch model-19 (2026-12-24, extracted line, every other block schematic). At ff_cold the landed fit's cold start locks at (2, 65) and the earlier run's at (2, 64), which gave 35.2 and 28.7%. The other rows take the fits of earlier runs of the same branch with the injection figures of each attempt applied to their own injection waveforms. The stepped shape comes from `--segments` (the note Model: a fine segment weighs about 20 units).

Attempt 2 moves the model's own edge where the injection run measured it, and at ss_hot the model now follows the transistors within 5.5%. At tt the detector's threshold at the search's code is 47.8 ps, against 20.7 ps at coarse 0, and the model's lock level now matches the transistors' (47 to 65 ps against 38 to 57 ps). The first frames, however, start 139 ps late in the model against 74 to 86 ps on transistors, because the model's fine LSB near fine 50 at coarse 1 is the average over two segments (1.25 units), so four steps take it 30 ps too far. The stepped shape gets the first frames right and shows the transistors' 86 ps drop at the segment boundary, but it lands that drop one cycle off at ff_cold and its lock code at tt sits on a segment boundary.

Two differences remain in every attempt. The transistor loop's first step after a decision shows about one cycle later than the model's, which loads the new code at count 4 of the frame (2 ps in the first cycle after it at tt, where the model moves by 7 to 9 ps). The first injected frame after the restart is 12 to 15 ps shorter than the next one on transistors at tt and ff_cold, while the model gives both the same.

Three attempts (the CI run's fit and the two above) miss the limit at tt and ff_cold. The best figures over 24 cycles are 24.5% at tt (attempt 1), 5.5% at ss_hot and 24.8% at ff_cold (attempt 2). Not mended yet. The segment step of the fine stage is the largest part of what is left, and it must be mended in the fine stage (the note Model: a fine segment weighs about 20 units).

## With uniform fine steps

With the fine stage's single units widened so that every fine step was one unit (the note "Fine stage: segment weight on the drawn line"), the loop bench's two-run form gave model_error_pct 18.1, 43.3 and 15.5% over 10 cycles at tt, ss_hot and ff_cold (signoff sim, 2026-12-24, commit c610353). This fourth attempt met the limit at tt and ff_cold, but the line's larger step inside a segment pushed det_jitter on transistors at ss_hot to 57.2 ps, so the line was taken back and these figures do not stand.

At ss_hot the transistor run starts with its own edge 169 ps after the reference edge, and there the injected edge waits for the ring: osc rises 306 to 512 ps after the reference edge while the own tap edge lies 169 to 275 ps after it, so the phase grows for six frames. The model clears the whole phase in every frame that the reference closes. A model in which the injected edge never comes before the own edge was tried on the fits of those runs and gave 248, 1609 and 177% (model relock from the same start against the same transistor responses), because on transistors the injection still clears a late own edge until the own osc edge is about 90 ps past the injected one (at tt the own osc edge came up to 66 ps late with the injected edge steady at 231 to 244 ps). The limit is soft: past it the injected edge follows the own edge less about 30 to 50 ps. The model needs that limit fitted from an injection run with the ring slower than lock; it was not built, and the change was not kept.

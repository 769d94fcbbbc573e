# Detector at matched points: second attempt at det_jitter

## Cause

At lock the injected edge reaches osc one reference NAND3 delay after the ring's own edge would have, because the detector compares the tap with ref_buf, the input of that NAND3 (review L1). At ss_hot this gives a deterministic jitter of 96.3 ps against the specification's 50 ps (loop bench, schematic, signoff sim run of 2026-12-22).

## Attempt

The detector got its own copy of the multiplexer's reference NAND3 (1.26 um devices, lvt nmos stack), loaded by plain gate capacitors equal to the load of ref_b less what the detector inverter adds, with 15 um of metal 1 on the copy so that it lags ref_b as the tap lags ring. The tap inverter pull-up (xmi2) and the copy's inverter pull-up (xmc4) were made equal at 1.26 um, because both inverters now see one NAND3 edge. mdll_core carried estimated wire loads on every net between blocks (L2), and the loop bench printed the injected-minus-own offset at lock. The circuit is in the commit "Try the final matched-point detector and injection window timeout", and the commit after it returns the blocks to those of the first loop.

| Run (schematic, signoff sim, 2026-12-22) | tt | ss_hot | ff_cold |
|---|---|---|---|
| bbpd bench, injected minus own edge at the detector | -0.53 ps | -0.23 ps | -0.50 ps |
| bbpd bench, ten mismatch samples | -4.6 to +2.5 ps | not run | not run |
| loop, dj_pp_ps | 28.2 ps | 128.1 ps | not run |
| loop, injected-minus-own offset after lock | 8.2 ps | 8.8 ps | not run |
| loop, relock_cycles | 21 | 17 | not run |
| loop, model_error_pct | 13.7 | 25.4 | not run |
| loop, power_mw | 3.48 | | |

At tt the jitter fell from 40.6 to 28.2 ps. At ss_hot the lock code moved to (0, 57), where the ring ran two shapes in alternate frames, so the eighth edge swung by about 128 ps and the model's error rose past its limit. This is the low osc swing at coarse 0 (pending row osc-swing-code0), not the detector. The first attempt at this row was the ring rework (note "The reworked injection path did not lock at tt"), which did not lock at tt.

## Status

Not landed, because it fails model_error at ss_hot, a row that the first loop meets. The row det_jitter stays on signoff/pending with its best figure from the design as it stands. The matched-point detector should be taken up again once the ring swings fully at coarse 0.

The detector was taken up again with the ring that splits the fine loads, and balanced at osc with the loop's loads (note: Detector balanced at osc with the loop's loads).

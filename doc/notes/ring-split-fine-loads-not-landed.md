# Split fine loads and matched-point detector, not landed

## What was tried

Review M1 and M2 asked for the fine loads on both always-active ring nodes and for the detector at matched points. The ring was reworked so that the fine units alternate between osc and ring (9 of each segment's 16 on ring, 7 on osc), each a minimum low-Vt nmos switch with an open drain, with a copy of ring's share on the tap, the return and tap NAND3 widened to 2.52 um, the element-1 return NAND2 doubled and the output NAND2 pull-up at 4.20 um. The detector clocked its latch from a copy of the reference NAND3 loaded like ref_b and was balanced at osc with the loop's loads (bbpd bench offset +1.6, -3.7 and +3.7 ps at tt, ss_hot and ff_cold; under mismatch -11.6 to +5.2 ps at ss_hot). Estimated wire loads were put on every net between blocks in mdll_core. The work is kept in the project history: the merge commit f8f526b ("Merge branch 'detector' into intd") and the restart-fit mend 13baf67 after it.

## What it gave

Open ring (line_tuning, schematic, signoff sim runs of 2026-12-23):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code (0, 0) | 1571 MHz | 1119 MHz | 2207 MHz |
| coarse_overlap | 48.7% | 42.6% | 52.5% |
| osc lowest high level and highest low level over the band | 99.5%, 1.3% of vdd | 99.4%, 2.2% | 99.5%, 1.4% |

duty met at every corner (clk_out 48.0 to 49.8% at tt and 47.7 to 50.8% at ss_hot in runs of 2026-12-22, 49.8 to 52.6% at ff_cold on 2026-12-23, ten mismatch samples a corner), and line_steps gave a shortest pulse of 48.0% at tt and 46.6% at ss_hot.

The closed loop (loop bench, schematic, signoff sim runs of 2026-12-23 with this release's search and model fits):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked, relock | 1, 13 cycles | 1, 23 cycles | 1, 18 cycles |
| dj_pp_ps | 56.8 ps | 256.2 ps | 50.5 ps |
| model_dj_pp_ps | 35.4 ps | 241.6 ps | 30.7 ps |
| injected period minus the frame's other seven, mean | -4.3 ps | -0.3 ps | -15.0 ps |
| model_error_pct | 19.4% | 33.0% | 14.4% |

## Cause

At ss_hot the lock code is (0, 142), at coarse 0, where the ring is three gates long and ring reaches only about 90% of vdd (the open point of the rework: the NAND3 pull-up works against ring's share of the fine loads). An edge injected into the running ring there shortens the period after it by about 259 ps (the model's injection fit at (0, 147): stretch -258.7 ps), so clk_out carries one short period in every frame, and the model, which fits that stretch, agrees with the 256 ps. At tt and ff_cold the own edge stays within 44 and 33 ps of the reference, but the code's dither over an eight-frame cycle, with no fraction applied inside the frame, gives 57 and 51 ps. The first loop's ring gives 44.5, 98.9 and 25.5 ps on the same logic and model (loop runs of 2026-12-23, this release).

## What was done

The ring and the detector of this attempt are not in the design: with them det_jitter was worse at every corner and model_agreement missed at ss_hot, a row that the first loop's ring meets. This is the third recorded attempt of det_jitter. The next attempt has to keep ring at full swing at coarse 0 (a stronger NAND3 pull-up with a larger share of each segment on ring, which skewed the ring duty to 44% in the rework's scratch runs) and apply the fraction inside the frame (review L6).

A bench mend was made in that tree and stays with it. The model bench's restart fit counted eight tap falls from the injected osc rise, and with the split loads the tap missed one fall in the short period after the injection, so the fit stopped at ss_hot; it now takes the first tap fall after the eighth osc rise of the injected frame (commit 13baf67). The released bench/model.py still counts tap falls, which holds on the first loop's ring, where the tap makes every fall.

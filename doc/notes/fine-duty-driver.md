# Fine stage: ring duty at heavy fine load

## Cause

With the first output NAND2 of inj_mux (5.04 um pull-ups, 1.68 um low-Vt stacks), the ring duty at osc fell as fine load was added: 43.1% at code (1, 255) at tt and 36.8% at ff_cold. The fine unit was suspected first, but a scratch run with the fine stage replaced by a plain capacitor on osc gave the same loss at the same frequency: 700 fF gave 42.3 to 44.1% at coarse 0 to 2 at tt. Changing the ratio of the nmos to the pmos capacitor of a unit from 1:1 to 3:1 moved the duty by less than 0.1 point. The loss therefore comes from the NAND2 that drives osc, whose pull-up was weaker than its pull-down for a load of this size, and the ratio moves with the corner. With the pull-ups widened to 10.08 um alone, the duty at the heavy codes was 48.6 to 51.3% at ff_cold, 52.6 to 54.1% at tt and 55.0 to 57.8% at ss_hot.

All of these are scratch open-ring runs of the line_tuning deck (schematic, kit corners without the RC corners).

## Overlap after the NAND2 was widened

The NAND2 is now five times wider (see the inj_mux note on the osc swing). osc then moves faster, and the mirrored fine unit (an nmos-switched nmos capacitor and a pmos-switched pmos capacitor) gave only 0.83 coarse steps of fine range at ss_hot, so coarse codes 0 and 1 left a gap (coarse_overlap -21%, line_tuning at ss_hot, signoff sim, schematic). Longer capacitors helped little, because each half of that unit follows osc over only part of the swing: 1.75 times the capacitor area gave 18% more range.

## Fix

Each unit is now a transmission gate onto one node that carries an nmos and a pmos capacitor of 0.84 x 0.5 um. The gate passes the whole swing, so the capacitors load both edges at every corner and the range grows with their area. The open drains on osc are the same as before, so code (0, 0) keeps its speed.

| Corner | range_high (MHz) | range_low (MHz) | coarse_overlap (%) | fine range (coarse steps) | ring duty at band codes (%) |
|---|---|---|---|---|---|
| tt | 1475 | 163 | 35.7 | 1.56 | 44.6 to 51.8 |
| ss_hot | 1077 | 124 | 27.5 | 1.38 | 46.3 to 51.0 |
| ff_cold | 2021 | 215 | 41.3 | 2.37 | 44.0 to 51.2 |

The figures come from line_tuning through signoff sim (schematic). The ring duty is still below 47% at the heaviest band codes at every corner, because the balance of the NAND2 pull-up and pull-down sets it and any fine unit with enough range presents about the same load to it. The light codes run high (56.9% at (0, 0) at ff_cold in a scratch run, above the band), which points at the slower rising edge of the lattice return NAND3 now that it drives the wider NAND2. Rerun line_tuning after any change to the fine unit or to the NAND2.

# Window: a late own edge passed the injection at ss and -40 °C

## Cause

With slow transistors at 1.71 V and -40 °C (ss_hot's process, resistors and capacitors, at -40 °C) the loop held a false lock after the relock from four fine steps slow. The loop bench's one run on transistors (signoff sim of commit 5653a34, 2026-12-25, extracted line, lock code (0, 32), stored fine 36, reference 150 ps late) set lock 11 cycles after the wake and held it to the end, with the fine code stuck at 36. The own eighth edge alternated between 29 and 175 ps after the reference edge, the injected period at osc between 43 ps long and 88 ps short, and clk_out moved 271.7 ps peak to peak (locked 0, dj_pp_ps 271.7).

The gate driver raised gate only once the reference was high and the tap had fallen, through a three-high pmos stack whose tap device is 2.52 um. At this corner that pmos turns on late on the tap's slow fall, so with the own edge late gate rose 378 to 410 ps after ref_buf, against 215 to 218 ps with an early own edge. The return NAND3 held ring high until then. Ring's low phase was cut short, x0 turned it back early, and osc fell 410 to 417 ps after the injected edge instead of 590 ps. The next frame came early, so its own edge was early and its injection clean, and the frame after it was late again. The detector's decisions alternated and lock detection read the alternation as the limit cycle of lock.

The block runs below are the model bench's injection deck (ring, divider, detector and output buffer, restarted by a reference edge and injected by nine more at 100 MHz) at fixed codes, made as scratch runs with the netlists of the signoff sim runs of 2026-12-25 and not kept in the project. Times are from the ref_buf rise, and each row gives the settled frames.

| Corner, code | Circuit | own tap fall | gate rise | osc rise | osc high after the injected edge |
|---|---|---|---|---|---|
| ss, -40 °C, (0, 29) | before | -17 ps | 218 ps | 290 ps | 584 ps |
| ss, -40 °C, (0, 33) | before | alternating 148 to 176 and -32 to -26 ps | 378 to 410 and 215 ps | 316 to 339 and 294 ps | 410 to 417 and 590 to 595 ps |
| ss, -40 °C, (0, 29) | now | -14 ps | 263 ps | 289 ps | 590 ps |
| ss, -40 °C, (0, 33) | now | 81 to 98 ps | 256 to 258 ps | 295 to 296 ps | 527 to 545 ps |
| ss_hot, (0, 38) | before | 86 ps | 267 ps | 314 ps | 607 ps |
| ss_hot, (0, 42) | before | injection lost after two frames | | | |
| ss_hot, (0, 38) | now | 82 ps | 227 ps | 306 ps | 610 ps |
| ss_hot, (0, 42) | now | 144 ps | 198 ps | 323 ps | 583 ps |
| tt, (1, 48) and (1, 52) | now | 45 and 98 ps | 188 and 185 ps | 235 and 238 ps | 634 and 633 ps |
| ff_cold, (2, 65) and (2, 69) | now | 42 and 83 ps | 158 and 155 ps | 185 and 189 ps | 642 and 642 ps |

## Fix

Gate now rises on the reference edge alone (inj_mux_gate, gate = not(stop or (window and ref_n))), so ring falls at the own edge or when gate rises, whichever is later, and a late own edge no longer delays ring's fall. The reference path still waits for the tap, because ref_b must not return high before ring is low. Its enable is a NAND2 of gate and a release signal, and the release driver is the old gate driver with its tap devices unchanged, so the tap's load and the detector balance stay as they were.

Two sizes of the gate driver matter:

| Device | Size | Reason |
|---|---|---|
| ref_n pmos next to the output | 1.26 um | gate rises about as late as before with an early own edge, so osc still rises through the reference NAND3 that the detector's copy matches. With 7.56 um gate rose 110 ps after ref_buf at ss, -40 °C, and the ring path lifted osc about 30 ps sooner (the first attempt, block runs only) |
| window and ref_n nmos | 2.52 um, from 1.26 um | the pull-down lost the tap nmos that was in parallel with the ref_n one. With 1.26 um a slow ring at ss_hot opened the window so late that gate fell only to 0.7 V before the reference edge, ring was not held, and the frames alternated 32 to 149 ps about a late edge at (0, 38) |

The injected period still shortens by about 0.4 ps for each ps that the own edge comes late at ss, at both temperatures, which the model's constant inject_stretch_ps does not carry. At tt and ff_cold it does not change.

## Runs

The second attempt (the ref_n pmos narrowed, the pull-down kept at 1.26 um, not committed) gave, in the two-run form of the loop bench (signoff sim runs of 2026-12-25, extracted line), locked 1, 1 and 1, relock 17, 17 and 17 cycles, dj_pp_ps 31.7, 35.8 and 17.2 ps and model_error_pct 22.2, 22.6 and 16.9% at tt, ss_hot and ff_cold. At ss_hot the transistor run's own edge alternated by up to 70 ps over the first frames, and model_agreement there rose from 5.1% to 22.6%, so it was not kept.

The kept circuit, in the clean-clone CI run of commit a4f97e4 (2026-12-25, extracted line): the two-run form gave locked 1, 1 and 1, relock 18, 16 and 18 cycles, dj_pp_ps 29.9, 35.8 and 17.2 ps, power 3.54 mW at tt and model_error_pct 41.1, 13.5 and 32.3% at tt, ss_hot and ff_cold, and the ss_hot transistor run's own edge fell smoothly from 148 to 53 ps. The whole relock at ss and -40 °C (loop_one) set lock 17 cycles after the wake and held it, with the fine code between 32 and 33 and the own edge between 40 and 103 ps frame by frame: locked 0 with a spread of 63.6 ps, and dj_pp_ps 132.6 ps. The second attempt had given locked 0 there too, with a spread of 116.9 ps and dj_pp_ps 108.9 ps, the limit cycle crossing the fine segment boundary 31 to 32.

## Open point

At ss the injected period still shortens by about 0.4 ps for each ps that the own edge comes late, at 105 °C and at -40 °C, while gate now rises at a fixed time. So the shortening comes from the ring's own state at the injection and not from gate: x0 at coarse 0 never reaches the rail, so a late own edge leaves it lower at the injected edge (note "Injection: a short first period after the injected edge at coarse 0"). A frame whose own edge is one fine step later pulls the next one early, and the detector's decisions and the fine code alternate with it. Both rows at ss and -40 °C stay pending (aramdll:spec:lock_slow_cold, aramdll:spec:det_jitter_slow_cold).
The model's injection rule was not changed: it already replaces an early and a late own edge alike, and its delays and stretch are fitted from the injection runs of this circuit at each corner. It does not carry the shortening above.

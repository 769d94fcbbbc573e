# Detector balanced at osc with the loop's loads

## Design

The detector clocks its latch from its own copy of the multiplexer's reference NAND3 (bbpd_ref_nand3, 1.26 um devices, low-Vt nmos stack), so the tap is compared with a copy of the injected edge as it leaves ref_b. The copy's load is written in bbpd_ref_load. It started from the load of ref_b (the reference input of the output NAND2 and 10 um of wire, less the copy's own inverter) and has been balanced down to a 1 um stub of wire, so the copy now runs ahead of ref_b:

| Entry | Value | Reason |
|---|---|---|
| ccw_stub | 1 um of metal 1 | the wire to the copy inverter |
| balance | every NAND2 gate and the 10 um ref_b wire left off | holds the own tap edge within 24 ps of ref_buf in the loop at every corner, see below |

The tap inverter pull-up (xmi2, 0.84 um) is weaker than the copy's (xmc4, 1.26 um) for the same reason. You must rebalance the list whenever ring, tap or ref_b change their loads, and rerun the detector bench at every corner (`make bbpd-tt`, `make bbpd-ss_hot`, `make bbpd-ff_cold`).

## Cause of the balance

The output NAND2 does not pass its two inputs alike. The own edge comes from ring, which carries its share of the fine loads and falls slowly, while ref_b falls sharply from the reference NAND3. Once the reference is high, gate rises and ring follows the injected edge down, which helps the injected edge up the osc ramp. With the copy loaded exactly as ref_b and equal inverters, the injected edge reached osc 35.3 ps ahead of the own edge at tt and 56.5 ps ahead at ss_hot, although ref_b fell within 10 ps of where ring would have. The correction grows with the slow corner as a delay does, so it is made of sizes (the weaker tap inverter and the lighter copy) and not of a fixed time.

The first balance (the full top stack device and 5 um of wire for the tap's extra length) was set at code (1, 40), the loop's lock code at tt at the time, with the blocks of the ring that splits the fine loads between osc and ring and puts a copy of ring's share on tap (detector bench, schematic, signoff sim runs of 2026-12-23):

| Detector | tt | ss_hot | ff_cold |
|---|---|---|---|
| copy loaded as ref_b, xmi2 1.26 um | -35.3 ps | -56.5 ps | not run |
| copy loaded as ref_b, xmi2 0.42 um | past +60 ps | not run | not run |
| copy loaded as ref_b, xmi2 0.84 um | -21.9 ps | not run | not run |
| first balance, xmi2 0.84 um | +1.6 ps | -3.7 ps | +3.7 ps |

The same bench on the ring before that change (fine load on osc alone, 1.26 um return NAND3) needed a lighter balance with equal inverters. There the copy loaded as ref_b gave -8.1 ps at tt, because ref_b is sharper than ring there too. With 2.94 um of the pull-up and 0.84 um of the bottom device left off and 10 um of extra wire, it gave +0.5, +6.3 and -3.0 ps at tt, ss_hot and ff_cold. The tap there fell 1.5 to 9.4 ps after ring, depending on the corner, because it carried 10 um more wire than ring. The wire entry follows the tap's extra wire for that reason. The offset also depends on the fine code, because the fine loads shape the ring edge. On the earlier ring at tt it was 2.9 ps lower at fine 128 than at fine 40.

## Mismatch

With the kit's mismatch models (seeds from 1, signoff sim runs of 2026-12-23 with the blocks of the same ring, schematic) the offset spreads far wider than its nominal value. The ff_cold run was stopped at the time limit of the work after seven samples, and tt was not run:

| Corner | Nominal | Samples | Offset by sample |
|---|---|---|---|
| ss_hot | -3.7 ps | 1 to 10 | +3.4, -4.7, -10.2, -1.1, +5.2, -7.4, +4.0, -5.9, -3.1, -11.6 ps (sigma 6.0 ps) |
| ff_cold | +3.7 ps | 1 to 7 | +7.3, +3.6, +1.1, +5.1, +7.5, +2.0, +6.8 ps |

Five of the ten ss_hot samples and four of the seven ff_cold samples lie more than 5 ps from the own edge. The detector's input devices are near minimum size (0.42 um nmos in both inverters, 0.84 um tap pull-up), and the balance rests on their strengths, so a wider pair of inverters is the next step.

## Balance for the light ring share

With the light ring share and the 6.30 um return NAND3 pull-down, the first balance put the decision late at coarse 0 at ss_hot. In the loop at ss_hot the own tap edge sat 43 to 73 ps after ref_buf, past the loop bench's 50 ps bound, while at tt and ff_cold it sat 29 to 48 ps and 8 to 21 ps after it. Taking loads off the copy moves the decision earlier, by 21, 26 and 19 ps at tt, ss_hot and ff_cold on the detector bench for half the top device and the tap wire, but the loop moved by only 36 to 98% of that. With no load but the stub the loop holds the own tap edge within 24 ps of ref_buf at every corner. The runs, and the reason why the injected period cannot also be brought within 5 ps of the others under the lock bound, are in the note on the ring fall after an injected edge at coarse 0.

## Bench

bench/bbpd.sp runs the loop's ring (dcdl, inj_mux, ringbuf) free at the code nearest 1250 ps (eight times the loop's 100 MHz reference), with the wire loads of mdll_core, a logic input cell on ref_buf, early and injected, and estimated clock loads on osc and rclk. It opens the window for one ring cycle and bisects the reference edge for the point where early changes. It prints these figures:

| Figure | Meaning |
|---|---|
| offset_ps | osc rise of the injected edge minus osc rise of the own edge in the same frame with no window, at the point where early changes |
| threshold_ps | tap fall minus ref_buf rise at that point, the loop's own-edge offset at the decision |
| coarse, fine | the code that the bench took |
| copy_lag_ps | fall of the copy behind ref_b at that point |
| tap_lag_ps | fall of the tap behind ring on the free edge |
| period_ps | ring period at the code |

The bench takes the band code whose period at fine 128 lies nearest 1250 ps and walks the fine code to it by secants from there. The loop's own search can settle on the next band code (coarse 2 at tt, where the bench takes coarse 1), and the offset differs between band codes, so the loop remains the final measure of the balance.

The make target `bbpd-CORNER` runs the bench once and then with ten mismatch samples (seeds 1 to 10, the kit's mismatch section of that corner).

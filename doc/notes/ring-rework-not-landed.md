# The reworked injection path did not lock at tt

## What was changed

The commit that adds the sequencer and the real-number model ("Add the sequencer, registers and watchdog, ...") also holds a rework of the ring for L1, L2, L4 and R8. The commit after it returns inj_mux, bbpd, mdll_core and fine_stage to the blocks of the first loop, so you can take the rework up again from the history.

| Block | Change |
|---|---|
| inj_mux | output NAND2 five times wider; a window timeout (a latch marks a window that has seen the tap, a weak ramp resets it about 0.48 T later, and a lockout keeps injection off until the ring stops); a latch that holds the reference path on until ring has fallen |
| bbpd | its own copy of the reference NAND3 with ref_b's gate load, so the tap is compared with the injected edge at matched points |
| mdll_core | estimated wire loads on every net between blocks |
| fine_stage | each unit a transmission gate onto an nmos and a pmos capacitor |

The detector bench gave an injected-minus-own offset of -0.45, 0.19 and 0.06 ps at tt, ss_hot and ff_cold, the window bench a timeout of 570, 760 and 478 ps with no osc pulse under 44.7%, and line_tuning met range and overlap at every corner (schematic, signoff sim runs of 2026-12-22 during the rework).

## Cause

With the heavier fine unit the 800 MHz code moved into coarse 0 at tt, where osc swings only 0.28 to 1.40 V at (0, 255). At coarse 0 with the reference ahead of the tap, as at lock, the held reference path ends the injected cycle late and frames slip (window bench, about 430 ps a frame at tt). The transistor loop at tt from (0, 176) ran the first eight frames after the wake in two alternating shapes, with a period of about 1.5 to 1.9 ns inside the frame, so the integrator saw sign changes and walked the rest at a quarter step a decision. Lock was not set within 40 cycles (loop bench at tt, schematic). The real-number model fitted to those blocks showed the same long first period after an injection, 0.25 to 0.8 ns, and did not lock at tt and ss_hot.

## Fix

The design keeps the ring blocks of the first loop, with which the loop locks at tt. The rework needs a stronger lattice return NAND3 and its tap copy (or the gate on their top input) before the wider output NAND2 can swing osc at coarse 0, and the fine unit must be sized together with the multiplexer. The open rows are ``osc-swing-code0``, ``l1-matched-points``, ``l2-wire-loads``, ``window-timeout`` and ``ring-duty-band`` in ``signoff/pending``.

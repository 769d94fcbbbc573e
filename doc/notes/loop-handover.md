# Loop: a coarse handover in lock on transistors

The loop bench has a handover run that makes the transistor loop hand over to the neighbouring coarse code while it is locked. It fits the model at its corner as the normal run does, chooses from that fit a reference period at which the lock code lies two fine steps inside a fine end, starts the loop there from the stored codes, and then ramps the reference period slowly so that the needed code passes the end. It measures lock, lol, the own eighth edge in every frame around the crossing and the shortest clk_out pulse there.

You start it at tt with `make loop-handover-tt` (mk/loop.mk, not part of CI). `HANDOVER_DIRECTION=up` or `down` picks the way across, `HANDOVER_FROM=COARSE` a band code for the crossing to leave even with a reference outside 75 to 100 MHz, and `HANDOVER_RUN` the folder (default build/loop-handover-tt). The target runs `bench/loop.py --handover` directly with the kit's tt models, because `signoff sim` passes no option to a bench, and it draws the run with `scripts/plot_lock.py` into the run folder. It ends with `loop-handover-tt: PASS` only when the bench prints `handover_passed = 1`. The normal loop run is unchanged: its deck is the same line for line as before the option was added.

## How the run is set up

| Step | What the bench does |
|---|---|
| Fit | the model's block fits at the corner, the same as the normal run |
| Crossing | each band code gives one crossing up from fine 255 and one down from fine 0; the lock code is 2 LSB inside the end, and the reference period is the one at which the fit locks there; of the crossings with a reference in 75 to 100 MHz the one nearest 10 ns is taken unless a direction is named |
| K | the fine jump between the two codes of equal period at the end that is crossed, from the fitted line, written to the K register |
| Reference check | the model bench's injection run into the running ring at the start code, repeated with the reference corrected by how far the own tap edge lands from the detector's threshold, until it lands within half an LSB of it (at most two runs) |
| Start | the stored COARSE, FINE and K, then CTRL with run, manual and F = 2, written in cycles 3 to 6; no hold, standby or phase step |
| Ramp | the model testbench's sine modulation of the reference period with a ratio of 0.002, so that the model sees the same reference; at its start the needed code moves 0.15 LSB a cycle (60% of the 2^-F step) in the smaller LSB of the crossed end and the landing code |
| Ramp start | the cycle in which the model locks on a steady reference, moved earlier (down to the injected restart) until the model's coarse code changes 16 cycles before the end |
| Length | 64 reference cycles, 10 ps maximum step, trap, KLU |

The model runs at the fit's own reference period, at which it locks at the same start code, and the transistor deck adds the correction of the reference check to every cycle.

The normal run writes K from the fit's coarse step at the start code, which is the period step to the next code at the same fine code over the local LSB. Near a fine end that is not the jump of a handover, because the two codes' fine curves differ: at tt it gives 240 (335 before the register's limit) at (0, 252) and 60 at (2, 2), where the fitted line needs 205 and 85. The handover run therefore takes K from the equal-period codes of the same fit.

## Figures

| Figure | Meaning | Limit |
|---|---|---|
| handover_crossings | coarse code changes after the injected restart | |
| handover_lock_kept | 1 when lock was set in the frame before the first change, and from 8 frames before it (or from lock, if later) to the end of the run lock stays set, lol stays low and every window is closed by the reference, with at least 8 frames after the change | 1 |
| handover_worst_offset_ps | own eighth edge (tap fall) minus the ref_buf rise, worst frame of that window | 50 ps, the specification's det_jitter limit, as in the normal run's lock rule |
| handover_spread_ps | largest minus smallest offset over the window, which is how the logic bench's handover case judges its eighth-edge error | 50 ps, for comparison |
| handover_min_pulse_pct | shortest clk_out high or low pulse in the window, over an eighth of the reference cycle that holds it | the specification's min_pulse, 40% |
| handover_passed | lock kept, worst offset and shortest pulse within their limits | 1 |

## Runs at tt

Every run below is the loop bench with `--handover` at tt on the schematic blocks (bench/loop.py run directly, the kit's tt models), on the logic and blocks of this release. The lock plot of each run is handover_tt.png in its folder. Attempts 1 to 4 ran on commits 591afd6, 91e4d4c, f906f73 and 2228ca1 of the branch; later commits change no deck or figure.

| Attempt | Folder | Crossing | Reference | K | ngspice | Result |
|---|---|---|---|---|---|---|
| 1 | build/loop-handover-tt | up from (0, 252) to (1, 50) | 10274.9 ps (97.32 MHz), ramp +2.0 ps a cycle from cycle 28 | 205 | 1,639 s | no handover in lock: the loop walked the wrong way at coarse 0 and handed over outside lock in cycle 23 |
| 2 | build/loop-handover-down-tt | down from (2, 2) to (1, 85) | 11174.8 ps (89.49 MHz), ramp -3.16 ps a cycle from cycle 17 | 85 | 1,483 s | no crossing: lock from cycle 36 to the end, code down to 1 by cycle 63 |
| 3 | build/loop-handover-down2-tt-stopped | as attempt 2, with the reference check | | | none | stopped in the first reference check, which ended before five ring rises after its last edge |
| 4 | build/loop-handover-down3-tt | down from (2, 2) to (1, 85), with the reference check | 11134.8 ps (89.81 MHz), 40.0 ps below the fit's, ramp -3.16 ps a cycle from cycle 17 | 85 | 1,447 s | no crossing: lock from cycle 35 to the end, code at fine 0 and 1 from cycle 52 |

### Attempt 1: up from coarse 0

Attempt 1 ran before the reference check, the ramp in LSB and the placement from the model's crossing were added, with the lock code 3 LSB inside the end and a ramp of 2 ps a cycle (the logic bench's) from the cycle in which the model locked. Its figures were first stopped by a check of core_rst_n one cycle after the CTRL write, which came too early, and they were taken again from the same waveforms with the check moved to three cycles after it. In the model the same run locked in cycle 28, handed over in cycle 48 and kept every own edge within 23.4 ps.

On transistors the ring at (0, 252) ran at 1296 ps in the open run of the manual start, with osc between 0.01 and 1.10 V, where the fit gives 1276 ps (15 LSB of 1.32 ps at that end). The restart from the stopped ring also took 0.74 ns from ref_buf to the first osc rise, where the fit at (1, 35) has 0.32 ns. The own edge of the first injected frame would have come about 0.5 ns after the reference edge, so the window opened with the reference already high, and every second frame the ring stood still for a whole reference cycle (the window-reference-low and osc-swing-code0 items of the pending list). The detector read those frames as early, the fine code walked up from 252 to 255 in whole steps and handed over to (1, 51) in cycle 23, before lock. At coarse 1 the ring ran at full period again, lock was set in cycle 49 and held to the end with the own edge between -25.3 and +14.2 ps and a shortest pulse of 46.1%, but with no crossing in lock (handover_crossings 1 before lock, handover_lock_kept 0).

### Attempt 2: down from coarse 2

Changed from attempt 1: the crossing down from coarse 2, whose ring runs with osc at full swing, the lock code 2 LSB inside the end, a ramp in fine LSBs (0.15 LSB a cycle of the smaller LSB, here coarse 1's 2.64 ps at fine 85) that shortens the period, and the ramp start moved earlier to cycle 17 so that the model crossed in cycle 47. The loop locked in cycle 36, 12 cycles after the model, and tracked the ramp with the own edge between -23.3 and +29.7 ps (53.0 ps spread) and a shortest pulse of 49.2% over its 27 locked frames. The code walked from 3 and 4 down to 1 and 2, but it did not reach the end: at the same reference the transistor loop needed about 2.6 LSB more than the fit (about 12 ps of ring period, 95 ps of reference), and at 2.8 to 3.2 ps a cycle the ramp would have needed about 24 more cycles.

### Attempt 3: the same crossing with the reference check

Changed from attempt 2: the bench runs the model bench's injection deck at the start code with the planned reference and corrects the reference before the loop. The first check ended 6 ns after its last reference edge, which is too short for five ring rises at 1.39 ns, so the bench stopped before the loop ran. The check now runs seven ring periods past its last edge.

### Attempt 4: the same crossing with the corrected check

Changed from attempt 3: the check runs long enough. Its first injection run at (2, 2) gave a ring period of 1385.8 ps against 1388.8 ps in the fit and the own tap edge 40.0 ps ahead of the detector's threshold, with osc at full swing, and the second, at the reference shortened by those 40.0 ps, put it within 0.7 ps. In the closed loop the own edge of the first injected frames still came about 60 ps early at that reference, so the loop walked up to fine 6 before it settled and locked in cycle 35, near fine 2 and 3 with the reference at 11078 ps. It tracked the ramp with the own edge between -21.8 and +31.2 ps (53.0 ps spread) and a shortest pulse of 49.2% over its 28 locked frames, reached fine 0 in cycle 52 and dithered between 0 and 1 to the end of the run, with lock set and lol low throughout. The integrator hands over only when its target passes below fine 0, and that did not happen before cycle 63.

## What this shows and what is open

No run has made a coarse handover in lock on transistors yet, so the figures of the crossing (own edge and shortest pulse around it) are not measured, and dj_pp_ps still includes no handover. The run was made at tt only, and neither ss_hot nor ff_cold was run. Both ways cannot be made in one run, because a crossing lands 50 LSB or more inside the new code's fine range (fine 50 of coarse 1 going up, fine 85 going down), and the way back would walk all of it again at a quarter LSB a decision. The way back is a separate run at another end.

At the crossing up from coarse 0, the one in range nearest 10 ns at tt, the fit cannot place the lock code: the loop's ring at (0, 252) is 20 ps slower than the fit and restarts 0.4 ns late, and the window then opens with the reference high. That is a fault of the ring at coarse 0 (osc-swing-code0, window-reference-low), not of the bench. At the crossing down from coarse 2 the loop locks and keeps lock, with the own edge within 31.2 ps of the reference, but in the closed loop the start code needs a reference about 60 ps (1.6 LSB) shorter than the injection run at the same code gives, and 95 ps shorter than the fit gives, so a ramp placed from the model crosses later than the 64 cycles allow.

The next run should not need the lock code to that accuracy. You can let the ramp run on and stop the transient a fixed number of frames after the first coarse change (a `stop when` on a coarse bit, as the normal run stops on lock), so that the run costs only as many cycles as the crossing needs, or lengthen the ramp leg by about 10 cycles at this crossing. Either choice is a run of about 70 to 75 reference cycles at 89 MHz, about 30 minutes of ngspice.

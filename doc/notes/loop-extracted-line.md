# The loop on the extracted line

## Design

Every bench that includes dcdl simulates the drawn line as extracted, with every other block as schematic. The loop was designed again on that line:

- Since these runs the model bench fits the detector, the injection and the restart frame at the coarse code where the logic's search settles, in three shorter detector passes (the notes "Model fit: ngspice time" and "Model: relock agreement with the transistor loop"); the rest of this item describes the fit of these runs.
- The model bench fits the detector on the running ring at the fine code of eight times the reference, because the extracted line is one flat subcircuit and the lattice-end cells of the old detector deck are gone. The ring runs free with the window never requested, so the multiplexer, ring buffer, detector and core wires load tap, ring and ref_buf as in the loop. The reference comes every two ring periods and a step, so the tap fall walks across the reference edge: first by a sixteenth of the ring period over more than one period, then in 5 ps steps centred on the first threshold. Only tap falls within 0.3 of a ring period of the reference edge count, because farther off the tap's rise decides. A driven line entry was tried first and dropped: at coarse 0 the tap rose only to 0.92 V before the entry fell again, so early stayed high over the whole sweep at tt and ss_hot.
- A wake now skips the restart frame's decision as well as the one from the stopped ring (skip_first 2 in the sequencer), because that frame runs from the restarting edge to the first edge after the standby and carries the whole phase drift of the standby with either sign (review N1).
- The loop bench runs the four start cases of the relock row in the model at its own corner (four fine steps below and above the lock code, the reference 150 ps late and early after the wake), prints each, and runs the worst on transistors. relock_cycles is that case's figure.
- The locked figure needs lock held for 16 frames, every window closed by the reference, and both the own eighth edge's spread over the locked frames and clk_out's dj_pp_ps within the det_jitter limit. The own edge's mean offset at the detector is printed and not bounded, because the detector balance sets it (review N7).
- LOCKCFG resets to a window of 6 decisions with at least one sign change (0x16, from 0x28), sized from the limit cycle in lock (review N6, below).
- The loop bench checks the model's lock code on transistors before it sets the start: the ring at that code is injected by the bench's 100 MHz reference in the model bench's injection deck, and the fine code is moved by the own tap edge's distance from the detector's threshold, in eighth-edge LSBs of the fit, until it lies within one LSB (at most three runs). At tt in round 1 the model's cold start locked at (1, 44) while the transistor loop settled at 48 and 49, so the start from four steps below began nine steps off and lock came after 28 cycles. The model's line is shaped at coarse 0, where its own lock code lies, and the search of the logic settles at coarse 1, so its fine LSB and the threshold there are the fit's least certain. The comparison with the model starts the model four steps off its own lock code, as the transistors are started four steps off theirs.
- The detector copy of the reference NAND3 is loaded with the output NAND2's pull-up and top stack device of ref_b and the ref_b wire, set from the bbpd bench (review L1, below).

## Runs

`signoff sim` runs of 2026-12-23 and 24 on branch loop-18, extracted line, every other block schematic. Round 1 had the N1 skip and the N7 figure with LOCKCFG 0x28 and the detector copy with no load but its inverter (folders build/loop-CORNER-1; at ff_cold the model's detector fit still came from a driven line entry). Round 2 adds LOCKCFG 0x16 and the detector copy load of the bbpd bench: at ss_hot and ff_cold the files of commit 9cb624b less its lock-code check on transistors, which was added while they ran (folders build/loop-ss_hot-2 and build/loop-ff_cold-2), and at tt the files of commit a9e26e9, with the check and the moved fine sweep (folder build/loop-tt-3; build/loop-tt-2 stopped in the model fit, where the fine sweep missed the threshold). Three or four runs shared the machine, so the ngspice times are those of a loaded host.

| Figure | tt 1 | ss_hot 1 | ff_cold 1 | tt 2 | ss_hot 2 | ff_cold 2 | Limit |
|---|---|---|---|---|---|---|---|
| lock code, model cold start | (1, 44) | (0, 18) | (2, 64) | (1, 48) | (0, 20) | (2, 66) | |
| lock code, transistor check | | | | (1, 49) | | | |
| model relock, four cases (-4 late, +4 late, -4 early, +4 early) | 21, 19, 21, 19 | 15, 20, 15, 20 | 16, 19, 16, 19 | 14, 17, 14, 17 | 14, 17, 14, 17 | 14, 17, 14, 17 | 24 at most |
| case on transistors | -4 late | +4 late | +4 late | +4 late | +4 late | +4 late | |
| locked | 0 (held 15 frames) | 0 (dj_pp_ps) | 1 | 1 | 1 | 1 | 1 |
| relock_cycles | 28 | 21 | 22 | 19 | 16 | 17 | 24 at most |
| dj_pp_ps | 26.3 ps | 58.9 ps | 20.7 ps | 35.2 ps | 43.7 ps | 24.3 ps | 50 ps at most |
| own eighth edge, spread over the locked frames | 18.3 ps | 22.7 ps | 14.8 ps | 31.3 ps | 23.1 ps | 13.7 ps | 50 ps at most |
| own eighth edge, mean at the detector | +7.7 ps | +8.7 ps | -7.2 ps | +49.4 ps | +79.1 ps | +30.5 ps | printed |
| inj_offset_ps | 38.4 ps | 73.8 ps | 28.6 ps | 0.0 ps | 20.4 ps | -3.9 ps | ±5 ps (aim of L1) |
| fine code period in lock, transistors | 10 frames | 10 frames | 10 frames | 14 frames | 10 frames | 10 frames | |
| fine code period in lock, model | 8 frames | 8 frames | 8 frames | 8 frames | 8 frames | 8 frames | |
| model_error_pct | 20.1% | 37.8% | 13.9% | 34.7% | 27.3% | 13.0% | 20% at most |
| power_mw | 3.50 | 3.20 | 3.86 | 3.51 | 3.21 | 3.87 | 10 at most |
| codes_kept | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| model fit inside the loop bench | 427 s | 402 s | 449 s | 458 s | 349 s | 463 s | |
| ngspice time of the transistor run | 2,008 s | 1,684 s | 1,931 s | 1,737 s | 1,427 s | 1,750 s | 1,800 s a corner |

At tt in round 1 the start was nine fine steps below the transistor lock code, not four (see the lock-code check above), so its relock and held frames do not stand for the row. At ss_hot in round 1 the injected period at osc lay 74 ps over the others and clk_out moved 58.9 ps.

The model bench with the round 2 design (folders build/model-CORNER-4, same branch, 612, 389 and 575 s) gave cold_lock_us 2.10, 1.93 and 2.34 µs and track_bw_ratio 0.072, 0.070 and 0.075 at tt, ss_hot and ff_cold, and model_dj_pp_ps 16.9, 45.7 and 22.5 ps.

## Lock rule (N6)

The 2^-F steps make a limit cycle in lock of 8 frames in the model at every corner and of 10 frames on transistors at ss_hot and ff_cold (five frames at each of two fine codes) and 14 at tt in round 2 (over three fine codes), against 12 on the schematic at tt. A window of 8 decisions with 2 sign changes holds both changes only in part of a 10-frame cycle, so at ff_cold lock set 10 cycles after the code had settled. Every window of 6 decisions of a cycle up to 12 long holds at least one sign change, and the span bound of 2 LSB keeps lock off during the whole-LSB walk. Round 2 relocked in 19, 16 and 17 cycles on transistors; once set, lock is cleared only by a window not closed by the reference, 16 decisions of one sign or both codes at an end, so the 14-frame cycle at tt held it. In the model (fits of round 1) the four cases relock in 15, 16, 15 and 16 cycles at tt, 13, 18, 13 and 18 at ss_hot and 14, 17, 14 and 17 at ff_cold with 0x16, against 21, 19, 21, 19, then 15, 20, 15, 20 and 16, 19, 16, 19 with 0x28. A window of 5 with one change (0x15) was faster still in the model (12 to 14 cycles), and a window of 4 with two changes (0x24) never held lock from above at ss_hot and ff_cold.

## Detector balance (L1)

The bbpd bench (make bbpd-corners, the free-running ring at the code nearest eight times 100 MHz with the loop's loads on tap and ref_buf, the extracted line) gives the injected edge at osc minus the own edge where early changes:

| Copy load | tt | ss_hot | ff_cold |
|---|---|---|---|
| none but its inverter (round 1) | +13.3 ps at (0, 144) | +60.7 ps at (0, 20) | +24.1 ps at (2, 66) |
| every gate of ref_b and its wire | -30.0 ps | +4.6 ps | -10.6 ps |
| ref_b's pull-up, top stack device and wire (round 2) | -22.4 ps | +16.0 ps | -3.9 ps |

The loop's inj_offset_ps lay 4.5 and 13 ps above the bench at ff_cold and ss_hot in round 1, and 0.0 and 4.4 ps above it in round 2, where the loop locks at the bench's coarse code. The same load moves the offset by 43 ps at tt and 56 ps at ss_hot, and the offset at ss_hot sits about 47 ps above that at tt with any load, so no load of the copy puts every corner within ±5 ps. The round 2 load shares the spread between tt and ss_hot.

The round 2 load is the last attempt made. In the loop it meets ±5 ps at tt (0.0 ps) and ff_cold (-3.9 ps) and leaves 20.4 ps at ss_hot. At tt the loop locks at coarse 1, where the bench's code (0, 144) does not stand for it, so the bench said -22.4 ps there. A balance that holds at every corner needs a copy path whose delay tracks the output NAND2's response to the ring over the corners, not a fixed load on the copy. Not mended yet (pending l1-matched-points).

## Jitter (L6)

dj_pp_ps of round 2 is 35.2, 43.7 and 24.3 ps at tt, ss_hot and ff_cold, past the 40 ps at which the fraction must be applied inside the frame. At ss_hot the code cycles between fine 22 and 23 at coarse 0 and the own edge between 69 and 92 ps, so one LSB is 23 ps at the eighth edge, against 11 to 13 ps at ff_cold. The fraction inside the frame (one fine unit switched on for p of the eight periods, decoded from the divider's phases) is not built.

## Run time

Each loop corner took the model fit (349 to 463 s) and the transistor run (1,427 to 2,008 s of ngspice for 61 reference cycles on a loaded host), and the run stops 17.3 cycles after lock is set. The transistor runs at tt and ff_cold passed 30 minutes in round 1 and came within 63 and 50 s of it in round 2, so the specification's two-run form is needed there, and the three corners take about 100 core-minutes against the aim of about 50 (pending two-run-form at the time; the bench now uses the two-run form, note "Loop: the two-run form").

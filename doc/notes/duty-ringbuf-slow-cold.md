# Duty: the ring buffer with slow transistors at -40 °C

## Fault

The duty bench with its ten mismatch samples at ss, 1.71 V and -40 °C with resistors and capacitors high (`signoff sim signoff/aramdll.toml duty --corner ss_hot --samples 10 --at temp=-40`, commit 679313b with the rows duty_low_slow_cold and duty_high_slow_cold added, 2026-12-25) gave clk_out 43.89 to 47.05% at the 800 MHz code (0, 22 to 39), three samples under 45%. osc ran at 48.15 to 49.08% and the ring buffer's output at 44.19 to 47.44%. The duty rows ran at tt, ss_hot and ff_cold only, where the same circuit gave 47.31 to 50.06, 48.94 to 52.18 and 49.81 to 52.89%.

## Cause

A copy of the duty bench's deck without mismatch, run at a fixed code near 800 MHz at each corner ((0, 30) at ss with -40 °C, (0, 38) at ss_hot, (0, 175) at tt, (1, 220) at ff_cold; scratch runs of 2026-12-25, not kept), gives the duty at osc and what each stage adds to it, in points:

| Corner | osc | input inverter | output inverter | outbuf | clk_out |
|---|---|---|---|---|---|
| ss, -40 °C | 48.19% | +0.40 | -2.84 | -0.68 | 45.07% |
| ss_hot | 52.78% | -1.15 | -0.67 | -0.17 | 50.79% |
| tt | 47.80% | +1.65 | -0.84 | +0.05 | 48.66% |
| ff_cold | 50.39% | +2.35 | -1.16 | +0.20 | 51.78% |

With slow pmos at -40 °C the output inverter (3.36/1.68 um) rose into clk's 40 fF in 114 ps and fell in 72 ps, and took 2.8 points off, while osc itself runs 4.6 points lower than at ss_hot. The nominal duty was 0.07 point above the limit. Mismatch then spread the ring buffer's output with a sigma of about 1 point at every corner, mostly from its minimum input inverter on osc's slow rise (note "Duty bench: ring buffer mismatch").

Two limits bound any change to the ring buffer. Its input gate is on osc, and the loop's lock codes on this line are the first codes of fine segments ((1, 48) at tt and (2, 64) at ff_cold), so a slower ring moves them across the segment steps below (fine-segment-weight). And div8 stops the ring when rclk falls with run_req and its retimed copy low; osc already rises 4 more times after run_req falls at tt (on the circuit of commit 679313b, signoff sim loop run at tt, 2026-12-25), and a later rclk fall lets it run on.

## Attempts

1. Both inverters twice as wide (1.68/0.84 and 6.72/3.36 um). With ten samples clk_out was 47.31 to 48.82% at ss with -40 °C, 49.15 to 50.43% at tt, 52.04 to 53.48% at ss_hot and 51.11 to 53.12% at ff_cold, the spread halved (signoff sim, 2026-12-25). But the wider input adds about 2 fF to osc, which slowed the ring by 3.4 to 7.6 ps at a fixed code, and the model fit's injection search in the loop bench did not settle at tt ((1, 47) ran 2.6 steps fast and (1, 50) 3.3 steps slow) nor at ff_cold (signoff sim loop runs, 2026-12-25). Left out.
2. The output inverter at 8.4/4.62 um, the input kept at 0.84/0.42 um (commit 6cc2e5c), chosen from nominal runs of the deck above over output sizes from 4.2/1.26 to 8.4/4.62 um. With ten samples clk_out was 46.45 to 50.89% at ss with -40 °C, 48.14 to 51.69% at tt, 47.89 to 52.85% at ss_hot and 50.33 to 53.71% at ff_cold, but the input inverter now drove a gate 1.8 times as large, and the buffer's delay from an osc fall to an rclk fall grew from 215 to 272 ps at tt. In the clean-clone CI run of that commit (2026-12-25) the loop bench failed at tt: after the open preload's run_req fell, osc rose 14 more times instead of 4, the watchdog raised lol, inj_en stayed low, and after the wake the ring started open a reference cycle early ("the ring restarted on reference cycle 17"). Left out.
3. Kept: the input nmos low-Vt at the same 0.42 um, and the output nmos 1.89 um instead of 1.68 um. The low-Vt nmos pulls mid down earlier on osc's slow rise, which makes up for the output's slow rise at every corner, and the ring buffer's spread over the samples halves (a sigma of 0.48 against 1.03 points at ss with -40 °C), although the kit gives the low-Vt nmos a larger threshold mismatch coefficient (5.456 against 3.356 mV um); its larger gate overdrive, which makes its current less sensitive to a threshold offset, is the likely reason, but the mismatch terms were not separated in runs. The wider output nmos brings the duty down by 0.5 to 1.0 point and makes rclk fall a little sooner, so neither the osc load nor the stop timing moves:

| | ss, -40 °C | ss_hot | tt | ff_cold |
|---|---|---|---|---|
| clk_out without mismatch, before | 45.07% | 50.79% | 48.66% | 51.78% |
| clk_out without mismatch, low-Vt input nmos alone | 47.34% | 53.00% | 50.81% | 53.75% |
| clk_out without mismatch, kept | 46.52% | 52.02% | 50.15% | 53.28% |
| osc fall to rclk fall, before and kept | 230, 226 ps | 235, 230 ps | 215, 212 ps | 168, 168 ps |
| open ring period at the fixed code, before and kept | 1244.7, 1244.5 ps | 1256.8, 1256.6 ps | 1252.1, 1251.9 ps | 1247.6, 1247.5 ps |

   With ten samples (signoff sim, 2026-12-25, lowest duty_min_pct to highest duty_max_pct) clk_out is 45.61 to 48.00% at ss with -40 °C, 49.53 to 51.25% at tt, 51.22 to 53.38% at ss_hot and 52.08 to 54.17% at ff_cold, and 47.61 to 49.37% at tt with -40 °C, which the tt run of `signoff sim` also makes for the new rows. The least room is 0.61 point at ss with -40 °C and 0.83 point at ff_cold. The outbuf now adds more of the spread than the ring buffer (a sigma of 0.83 points at clk_out against 0.48 at rclk at ss with -40 °C).

   The loop bench on this ring (signoff sim runs of 2026-12-25, two-run form, extracted line) found the same lock codes as before at tt and ff_cold, (1, 48) and (2, 64), and (0, 37) at ss_hot; osc rose 4, 6 and 3 times after the preload's run_req fell at tt, ss_hot and ff_cold, and the loop's rows held with the figures that the CI run below gives.

## Fix

The ring buffer's input nmos is a 0.42 um low-Vt device and its output nmos is 1.89 um (analog/ringbuf.sp); the input pmos and output pmos keep their sizes. The rows duty_low_slow_cold and duty_high_slow_cold of signoff/aramdll.toml run the duty bench's ten samples at ss with -40 °C.

## Runs

The clean-clone CI run of commit 227727e (2026-12-25, 8 cores, empty HOME) passed with SIGNOFF OPEN and gave, against the clean-clone CI run of commit a4f97e4 on the ring buffer before:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| duty, ten samples | 49.53 to 51.25% (47.31 to 50.06%) | 51.22 to 53.38% (48.94 to 52.18%) | 52.08 to 54.17% (49.81 to 52.89%) |
| duty at ss with -40 °C, ten samples | | 45.61 to 48.00% (43.89 to 47.05%, signoff sim of commit 679313b) | |
| min_pulse | 46.6% (47.6%) | 47.2% (47.4%) | 46.3% (47.2%) |
| relock_cycles, model's settling run | 17 (18) | 16 (16) | 18 (18) |
| dj_pp_ps, model's settling run | 29.2 ps (29.9 ps) | 34.4 ps (35.8 ps) | 16.7 ps (17.2 ps) |
| model_error_pct | 26.4% (41.1%) | 13.7% (13.5%) | 27.0% (32.3%) |
| inj_offset_ps | 8.1 ps (7.2 ps) | -4.6 ps (-5.9 ps) | -2.0 ps (6.0 ps) |

The whole relock at ss with -40 °C (loop_one) set lock 17 cycles after the wake at the lock code (0, 31) and held it, with the own edge alternating between 40 and 101 ps: locked 0, spread 61.5 ps and dj_pp_ps 128.9 ps, against 63.6 and 132.6 ps. random_jitter at ss_hot is 0.888 ps (0.900 ps). The line rows, the osc, ring and tap swings and power (3.54 mW at tt) move by at most one in the last digit that the README prints.

## Left open

The fix works around two faults that it does not mend: the fine segment steps on which the lock codes at tt and ff_cold sit (fine-segment-weight), which ruled out a wider input inverter, and div8's stop, which lets the ring run on for a few cycles after run_req falls and ruled out a slower rclk fall. The room left on the duty rows is 0.61 point at ss with -40 °C and 0.83 point at ff_cold, and no duty run has been made on the ring buffer with a wider input once those faults are mended.


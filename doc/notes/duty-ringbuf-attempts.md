# Ring buffer sizes for the duty rows

The duty bench (ten mismatch samples a corner, untrimmed, schematic) gives clk_out duty down to 40.4% and up to 58.1% with the ring buffer of that time (see the note "Duty bench: ring buffer mismatch"). Three ring buffers were tried against it, each with signoff sim runs of 2026-12-22 and the rest of the design as it stands. None is in the design, and the netlists of these tries were not kept, so only their sizes are given here.

| Try | Input inverter (pmos / nmos, um) | Output inverter (pmos / nmos, um) | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| first cut | 0.84 / 0.42 | 3.36 / 1.68 | 40.4 to 58.1% | 34.5 to 54.3% | 40.4 to 50.7% |
| 1 | 3.36 / 1.68 | 6.72 / 3.36 | 45.6 to 56.2% | 48.3 to 54.8% | 44.7 to 48.9% |
| 2 | 16 times the first cut | 16 times the first cut | 48.4 to 57.8% | not run | 45.9 to 49.7% |
| 3 | 13.44 / 3.36 (lvt nmos) | 13.44 / 6.72 | 47.1 to 57.5% | 48.2 to 53.1% | 45.8 to 49.3% |

A wider input takes the mismatch of the ring buffer out of the duty. Try 3 meets duty_low at every corner, and no try meets duty_high at tt. There osc swings only 0.48 to 1.11 V at coarse 0 with most of the fine load on (pending row osc-swing-code0), so the duty that reaches the buffer is already off by several points, and no inverter threshold centres a swing that does not reach the rails. Fine units of other sizes made the duty worse in the same runs.

Tries 1 to 3 were first run in the duty bench alone. Each adds load on osc, which slows the ring at (0, 0). Try 3 was then run in line_tuning and the loop with st_retime clocked from osc (schematic, signoff sim runs of 2026-12-22 on the branch try-ringbuf3, whose only change is the ring buffer). line_tuning gave range_high 1271, 922 and 1750 MHz and coarse_overlap 25.6, 25.2 and 39.9% at tt, ss_hot and ff_cold, so overlap is left with 0.2 points at ss_hot. The loop locked at every corner. At tt the loop bench, which then still took the code farthest from the fine ends, started it near (0, 195), where osc does not swing fully, and relock took 26 cycles against 24, dj_pp_ps was 72.8 ps and model_error_pct 35.8%, and at ss_hot dj_pp_ps was 103.4 ps. At ff_cold it gave relock 23, 26.6 ps and 7.7%. Try 3 therefore breaks two rows that the design meets, and is not taken up. The rows duty_low and duty_high then stayed on signoff/pending, and the fix that remained was a full swing on osc at coarse 0. The ring buffer was changed later for ss at -40 °C (note "Duty: the ring buffer with slow transistors at -40 °C").

# Block benches on KLU

The transient decks of line_tuning, line_steps, duty, the model bench and the noise bench's code search, first run and kick run now use KLU as their linear solver, as the loop deck already did. The noise run itself keeps ngspice's Sparse solver, because KLU breaks `.noise`.

The change was timed on the step deck of the CI run of 45028ed at ss_hot (line_steps, (0, 215) to (1, 38) and back, schematic). It took 148 s with KLU against 201 s without, run side by side on an idle machine, and the osc rising crossings of the two runs agree within 0.002 ps.

The benches were then run once through `signoff sim` on the KLU decks (schematic, folders build/klu-NAME of the working tree, 2026-12-23, with other simulations sharing the machine). Every figure equals that of the CI run of 45028ed:

| Bench | Corner | Figures | ngspice time, KLU against the CI run |
|---|---|---|---|
| line_tuning | ss_hot | f_code0_mhz 961.13, overlap_min_pct 28.104, osc_high_min_pct 64.833 | 253 s against 460 s |
| line_steps | ss_hot | min_pulse_pct 42.476 | step run 94 s against 189 s |
| model | ss_hot | cold_lock_us 1.8794, track_bw_ratio 0.07034, model_dj_pp_ps 135.99 | whole bench 250 s against 283 s |
| noise | ss_hot | rj_ps 1.88 | kick run 176 s against 210 s |
| duty | tt, samples 1 and 2 | duty_min_pct 41.208 and 41.125 | 31 and 25 s against 45 and 34 s |

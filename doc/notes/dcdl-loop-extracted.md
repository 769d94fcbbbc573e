# The loop on the extracted line

## Runs

The drawn line of commit 4aaff37 was put into every bench of signoff/aramdll.toml on branch int7: dcdl got its layout key, coarse_line and fine_stage lost their ccw_ capacitors, the open-ring runs of line_tuning were made long enough for the slower line, and the model bench fitted its detector from the whole line at the lock code, because the extracted line is one flat subcircuit and the lattice-end cells of the old detector deck no longer exist. The runs are `signoff sim` runs of 2026-12-23 on that branch, extracted line with every other block schematic, folders build/loop-CORNER and build/lt-ss_hot of /work/wt-int7.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| line_tuning code (0, 0) | not run | 844.4 MHz | not run | 800 MHz at least |
| line_tuning coarse_overlap | not run | 26.9% | not run | 25% at least |
| loop lock code | (1, 35) | (0, 16) | (2, 39) | |
| locked | 0 | 1 | 1 | 1 |
| relock_cycles | 30 | 16 | 24 | 24 at most |
| dj_pp_ps | 25.9 ps | 56.7 ps | 81.8 ps | 50 ps at most |
| own eighth edge, spread over the locked frames | 15.0 ps | 24.0 ps | 76.0 ps | |
| inj_offset_ps | 40.7 ps | 69.5 ps | 31.7 ps | |
| model_error_pct | 13.7% | 15.6% | 25.9% | |
| model_dj_pp_ps | 40.1 ps | 73.0 ps | 113.1 ps | |

The same benches on the schematic with its estimated wires (CI run of commit cc5091a) gave locked 1 at every corner, relock 24, 16 and 23 cycles and dj_pp_ps 35.5, 36.4 and 23.4 ps.

## Reading

At tt the relock walks from four fine steps off one step a cycle and lock is set only after 30 cycles, so the run ends 13 locked cycles later, short of the 16 that locked needs. At ff_cold the own edge cycles over three codes (+39, -26 and -37 ps against the reference), a 76 ps spread, where the schematic cycled over two. At ss_hot the injected period at osc is 69.5 ps longer than the frame's others, against 51.2 ps on the schematic. The extracted line is slower (0.848 of the schematic at (0, 0) at ss_hot), and its fine LSB and its tap edge differ, so the relock step, the detector balance and the lock rule that were set on the schematic no longer fit.

## Fix

The loop was designed again on the extracted line on branch loop-18: the detector fitted on the running ring, the restart frame's decision skipped on a wake, the lock window sized from the limit cycle on transistors, the locked figure taken from the own edge's spread and clk_out, and the detector copy loaded from the bbpd bench. The runs and attempts are in the note "The loop on the extracted line".

# Line benches: run time

line_tuning, line_steps and duty took 74 core-minutes of the clean-clone CI run of commit 5a8680b, with the rerun of line_steps in the planted fault line-steps-st-retime-clock-phase. Most of it went into codes that no row reads and into open-ring runs that were started again in new ngspice processes.

## Changes

line_tuning measures the band codes 0 to 4 in fine steps of 64, the coarse ends above them up to the first code whose fine 0 lies below 600 MHz, and the slowest code (15, 255), which gives range_low. Every run stays sized from the codes before it in the same ngspice process. The ends of coarse 5 to 14 fed no row and are measured only by `make line-sweep-tt` (also `line-sweep-ss_hot` and `line-sweep-ff_cold`), which runs the bench with `ARAMDLL_LINE_SWEEP=1`.

line_steps measures the open-ring ends from coarse 0 up to the first code wholly below the band, which is where its own check already stopped, and refines the step codes in the same ngspice process, so their runs are sized from the ends. A code past that one adds no coarse step to the plan. Both step runs are kept unchanged.

duty runs the first regula falsi guess short, and every later guess with the length, time step and six measured cycles of the final run, so the guess that lands within 0.5% serves as the final run. A search run now measures two periods after one guessed period, and the first run lasts 8 ns instead of 10 ns.

## Figures

All runs are `signoff sim signoff/aramdll.toml BENCH --corner CORNER --out build/NAME` on branch line-21 (2026-12-24, extracted line), with duty at `--samples 2`. Every figure of line_tuning (35) and line_steps equals that of the CI run of commit 5a8680b at every corner, and so do the figures of duty samples 1 and 2 at tt and ff_cold and sample 2 at ss_hot.

| Bench | Corner | Figures | Run folder |
|---|---|---|---|
| line_tuning | tt | f_max 1204.88 MHz, f_min 149.168 MHz, overlap 35.3465% | build/line_tuning-tt-1 |
| line_tuning | ss_hot | f_max 882.995 MHz, f_min 111.29 MHz, overlap 30.0281% | build/line_tuning-ss_hot-1 |
| line_tuning | ff_cold | f_max 1657.2 MHz, f_min 196.896 MHz, overlap 37.835% | build/line_tuning-ff_cold-1 |
| line_steps | tt, ss_hot, ff_cold | min_pulse 47.5863, 47.4435, 47.2047% | build/line_steps-CORNER-1 |
| duty | tt | clk_out 48.435 to 48.924% | build/duty-tt-2 |
| duty | ss_hot | clk_out 50.693 to 51.181% | build/duty-ss_hot-1 |
| duty | ff_cold | clk_out 51.039 to 51.787% | build/duty-ff_cold-1 |

At ss_hot, sample 1 now ends at (0, 32) at 798.3 MHz instead of (0, 33) at 796.7 MHz, with clk_out at 50.693 to 50.696% instead of 50.721 to 50.723%. Its two-period search run read (0, 35) 0.9 ps shorter than the three-period run did, so the next guess fell one code lower and landed within the tolerance.

The planted fault, applied to a clean export of the branch and run at tt, gives min_pulse 26.786% as in the CI run, so the row still fails (build/fault-copy/build/fault-tt-1).

The whole sweep at tt (`make line-sweep-tt`, build/line-sweep-tt, 47 runs and 577 ns simulated) gives the same 35 figures. Its coarse ranges run from 1204.9 to 699.3 MHz at coarse 0 down to 163.2 to 149.2 MHz at coarse 15, as in the table of the note "Line tuning on the extracted line".

## Run time

User plus system time of the whole `signoff sim` command, with other simulations sharing the machine.

| Bench | Corner | CPU | Wall | Runs |
|---|---|---|---|---|
| line_tuning | tt | 132 s | 133 s | 26 runs, 214 ns |
| line_tuning | ss_hot | 200 s | 201 s | 28 runs (2 retries), 284 ns |
| line_tuning | ff_cold | 133 s | 134 s | 27 runs (1 retry), 174 ns |
| line_tuning sweep | tt | 297 s | 298 s | 47 runs, 577 ns |
| line_steps | tt | 221 s | 221 s | open ring 52 s, steps 85 and 81 s |
| line_steps | ss_hot | 118 s | 119 s | open ring 36 s, one step 80 s |
| line_steps | ff_cold | 285 s | 286 s | open ring 70 s, steps 105 and 108 s |
| line_steps, planted fault | tt | 245 s | 252 s | |
| duty, two samples one at a time | tt | 44 s | 44 s | 4 runs a sample |
| duty, same at commit 67f3d4e | tt | 44 s | 44 s | 5 runs a sample |
| duty, two samples one at a time | ss_hot | 37 s | 37 s | 4 runs a sample |
| duty, two samples one at a time | ff_cold | 46 s | 45 s | 5 runs a sample |

On the same machine line_tuning takes 132 s at tt against 297 s for the whole sweep, and line_steps' open ring takes 36 to 70 s a corner against 121 to 146 s in the CI run. duty saved no CPU time at tt against the bench of commit 67f3d4e run the same way, although it makes one ngspice run less a sample, so the setup of each sample's process and the final run set its time.

Each step run of line_steps spends about 35 to 55 s reading its deck before the transient starts, and a deck without st_retime reads in 16 s. A `reset` in the same ngspice process took about 27 s, so running both steps in one process would save little. At ss_hot line_tuning still retries (2, 0) and (2, 255), because ring and tap need a whole period after osc's last measured rise for their levels.

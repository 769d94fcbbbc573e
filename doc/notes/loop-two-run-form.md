# Loop: the two-run form

## Cause

In the clean-clone CI run of commit de66b0f (2026-12-24, 8 cores) the loop bench settled the whole relock on transistors at each corner. Its transistor run took 1,735, 1,631 and 1,888 s of ngspice at tt, ss_hot and ff_cold, and with the three injection runs of the lock-code check before it 1,920, 1,772 and 2,055 s. The run at ff_cold passed 30 minutes, and those at tt and ss_hot came within one to three minutes of it. With the model fit, each corner of the bench took 39 to 41 minutes, so the three corners took about 123 of the CI's 331 core-minutes, against 160 for the whole CI.

## Fix

The loop bench now uses the specification's two-run form at every corner. The corners are run in the same form so that each row's figure comes from the same kind of run at every corner, and because the CI cannot hold its budget with two one-run corners. Note that at tt and ss_hot the one run took less than 30 minutes of ngspice in that CI run. The one run is kept outside CI as `make loop-one-tt`, `make loop-one-ss_hot` and `make loop-one-ff_cold` (ARAMDLL_LOOP_ONE_RUN=1 or --one-run).

- The settling run is the model's relock of the worst of the four start cases, which the bench already ran. Its fit is the bench's own, made from block runs at its corner. It gives relock_cycles, dj_pp_ps (clk_out over the first 16 frames after lock) and the lock verdict with the one run's rule: 16 frames closed by the reference, with the own edge's spread and clk_out's peak-to-peak within the det_jitter limit.
- The transistor run starts from the stored codes of that case, four fine steps off the lock code that the injection runs found, through standby and a wake with the reference 150 ps late, and stops ten reference cycles after the wake edge. It gives the count (eight rises of osc and of clk_out in every frame after the restart, each frame placed by that clock's own injected edge), the correction's sign, codes_kept, power_mw and inj_offset_ps, and model_error_pct compares the model with it over those ten cycles.
- locked is 1 when the settling run holds lock and the transistor run counts right and corrects with the right sign.

Standby must come after the logic's first start has loaded the stored codes into st_retime. A first version put standby two cycles after the last write, before the ring had run at the stored codes, and codes_kept read 0 at tt (signoff sim, 2026-12-24). Standby now starts in cycle 12, after the ring has run at the stored codes from about 107 ns.

The correction's first rule asked the fine code to end nearer the lock code than it started. At ff_cold the transistor loop ran from fine 70 to 62 past the estimated lock code 66 with its own edge still 23 ps late, so the estimate was four steps high and the rule failed a correction of the right sign. The rule now asks that the first step and the net move go toward the lock code and that the own edge's error falls below its largest after the restart frame.

## Runs

`signoff sim` of the loop bench at each corner on main (2026-12-24, commit 45ec66c, extracted line with the other blocks schematic), three corners and two other benches sharing the machine. Every corner was judged again from its waveforms and log with the present correction rule and the count at clk_out, which the runs did not yet make.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| relock_cycles | 17 | 17 | 16 | model settling run |
| dj_pp_ps | 16.8 | 42.9 | 24.0 ps | model settling run |
| own-edge spread, locked frames | 19.2 | 26.3 | 14.3 ps | model settling run |
| osc and clk_out rises a frame | 8 in all 10 | 8 in all 10 | 8 in all 10 | transistors |
| fine code over ten cycles | 52 to 48 | 41 to 39 | 70 to 62 | transistors |
| codes_kept | 1 | 1 | 1 | transistors |
| power_mw | 3.53 | 3.26 | 3.88 mW | transistors |
| inj_offset_ps | 2.7 | 0.5 | −27.4 ps | transistors, frames still correcting |
| model_error_pct, ten cycles | 23.0 | 15.2 | 28.7% | both |
| ngspice, transistor run | 936 | 882 | 991 s | 29 reference cycles |
| bench wall time | 1,483 | 1,440 | 1,556 s | |

The transistor run's frames are still correcting, so its inj_offset_ps is not a figure in lock. The detector balance (l1-matched-points) is judged from the one run. The one run's transistor figures at ss_hot, which the two-run form no longer makes in CI, were dj_pp_ps 44.5 ps and relock 17 cycles (CI run of de66b0f).

## Clean-clone CI run

In the clean-clone CI run of commit 5a8680b (2026-12-24, 8 cores), with the model bench's fit at the search's coarse code and the logic of that commit, the bench gave at tt, ss_hot and ff_cold: locked 1, 1 and 1, relock_cycles 18, 16 and 17 and dj_pp_ps 32.1, 37.1 and 17.4 ps from the model's settling run, eight osc and clk_out rises in all ten frames, the fine code from 52 to 48, 41 to 39 and 69 to 64, codes_kept 1, power_mw 3.53 at tt, and model_error_pct 41.5, 5.1 and 28.1%. Its transistor runs took 991, 931 and 1,061 s of ngspice and the bench 1,347, 1,291 and 1,346 s, against 2,470, 2,358 and 2,448 s for the one run in the CI run of commit de66b0f.

Note that the settling run's dj_pp_ps is the model's. In the one run of the CI run of commit de66b0f the transistors gave 25.8, 44.5 and 20.0 ps where the model of that run gave 16.8, 42.9 and 24.0 ps, and with the taken-back fine units of the note "Fine stage: segment weight on the drawn line" the model gave 49.3 ps at ss_hot and the one run 57.2 ps. A change to the line or the injection must therefore be checked with `make loop-one-ss_hot` as well.

The one run on commit 5581753 (`signoff sim` with ARAMDLL_LOOP_ONE_RUN=1 at each corner, 2026-12-24, three runs sharing the machine) gave locked 1, 1 and 1, relock_cycles 18, 17 and 19, dj_pp_ps 25.8, 44.5 and 20.0 ps, own-edge spread 19.4, 20.0 and 17.0 ps, inj_offset_ps 3.2, 13.4 and -0.5 ps and model_error_pct over 24 cycles 27.9, 5.5 and 24.7% at tt, ss_hot and ff_cold, with 1,549, 1,434 and 1,682 s of ngspice. So at ss_hot the transistors' 44.5 ps is 7.4 ps above the settling run's 37.1 ps, and at tt 6.3 ps below it.

# aramdll

aramdll is a multiplying DLL clock IP for the base die of a wide stacked-memory interface on SKY130. It multiplies a 75 to 100 MHz reference by 8 and delivers 600 to 800 MHz to the channel clock tree, at 1.8 V (1.71 to 1.89 V) from -40 to 105 °C.

The oscillator is a ring made of a glitch-free NAND lattice delay line and a NAND injection multiplexer. Each of the 16 lattice elements takes two control bits, S and T, which put it in a pass, turn or past-turn state, and dummy NAND cells balance the loads. A fine stage of switched MOS capacitors on the line's entry node sets the delay between coarse codes. Every eighth rising edge of the ring is replaced by the reference edge, so the ring's phase error is cleared once per reference cycle and only its period has to be tuned. A bang-bang phase detector compares the ring's own eighth edge with the reference edge, and logic clocked by the reference walks the fine code. New codes are loaded by flops clocked from the ring itself, so the line is retuned while it runs.

```
             +--------------------------- ring --------------------------+
             v                                                            |
  ref --> inj_mux --> osc --> dcdl: lattice (16 elements, dummies), fine loads
   ^        ^ sel, run         |                  ^ S[15:0] T[15:0] F[29:0]
   |        |                  v                  |
 refbuf   div8 <---------- ringbuf ----------> st_retime <-- codes, req -- logic
   ^        |  ld, div_clk    |                                          ^ early
 ref_in     +-> st_retime      +--> outbuf --> clk_out (0.5 pF)          |
                                               bbpd (clk = ref, d = tap) +
```

Every analog block is a first-cut transistor circuit. The logic (sequencer, code search, integrator, lock detection, watchdog and register block) is SystemVerilog in `rtl/`, and the closed-loop bench runs it inside ngspice through d_cosim. The real-number model in `model/` wraps the same logic in models of the line, detector, divider and injection, fitted at each corner to transistor block runs. How the logic starts, tracks, sleeps and recovers is described in `doc/logic.md`, and the model in `model/README.md`.

## Results

Every figure below names the bench and corner that produced it and whether it comes from the extracted layout of the delay line with every other block as schematic, from the model fitted to those blocks, or from the noise estimate. The limits are the specification's. Rows that are not met, or whose bench is not built, are listed in `signoff/pending` with their reasons, and `make test` prints that list.

| Row | Limit | Figure at tt / ss_hot / ff_cold | Source and run | Status |
|---|---|---|---|---|
| range_high | at least 800 MHz | 1205 / 883.2 / 1658 MHz | line_tuning, extracted layout; this is code (0, 0) | met |
| range_low | at most 600 MHz | 149.2 / 111.3 / 196.9 MHz | line_tuning, extracted layout | met |
| osc, ring and tap swing (plan, no row) | within 10% of each rail | lowest high level 99.4 / 99.4 / 99.2% at osc, 97.2 / 97.9 / 95.9% at ring, 98.6 / 99.0 / 97.7% at tap; highest low level 1.6 / 3.3 / 0.8% at osc, 0.3 / 0.3 / 0.7% at ring, 0.0 / 0.0 / 0.6% at tap, of vdd | line_tuning, extracted layout, worst over the band codes | met |
| coarse_overlap | at least 25% | 35.3 / 30.0 / 37.8% | line_tuning, extracted layout | met |
| min_pulse | at least 40% | 46.6 / 47.2 / 46.3% | line_steps, extracted layout, every coarse step of the band up and back at 600 and 800 MHz | met |
| duty_low, duty_high | 45 to 55% | 51.6 to 53.4 / 50.8 to 52.7 / 52.0 to 53.7%, without mismatch 52.4 to 52.6 / 51.3 to 51.5 / 52.6 to 52.8% | duty, ten mismatch samples a corner at the loop's lock code for a 100 MHz reference, each code measured again without mismatch, extracted layout; signoff sim of 2026-12-26 | met |
| duty_low_slow_cold, duty_high_slow_cold (rows of `signoff/aramdll.toml`) | 45 to 55% | 45.6 to 47.8% at ss_hot with -40 °C, without mismatch 46.4 to 46.6% | duty, ten mismatch samples at the lock code, slow transistors at 1.71 V and -40 °C with resistors and capacitors high, extracted layout; same run | met |
| duty_low_fast_hot, duty_high_fast_hot (rows of `signoff/aramdll.toml`) | 45 to 55% | 52.3 to 54.0% at 1.89 V and 52.5 to 54.2% at 1.71 V, ff_cold with 105 °C, without mismatch 53.3 to 53.5% | duty, ten mismatch samples at the lock code at each supply, fast transistors at 105 °C with resistors and capacitors low, extracted layout; same run | met |
| cold_lock | at most 4 µs | 2.40 / 2.00 / 2.34 µs | model bench, fitted to the extracted line and the schematic blocks at the search's coarse code | met |
| track_bandwidth | at most 0.1 | 0.070 / 0.070 / 0.069 | model bench, same runs | met |
| lock_typical, lock | locked = 1 | 1 / 1 / 1 | loop, two-run form: the model's settling run holds lock 16 cycles with every window closed by the reference and the own eighth edge's spread (18.5 / 26.3 / 14.3 ps) and dj_pp_ps within 50 ps, and the transistor run (extracted line) makes eight osc and clk_out rises in every frame and moves the fine code toward lock | met |
| relock | at most 24 cycles | 17 / 16 / 18 | loop, model's settling run of the worst of the four start cases (four fine steps below or above lock, reference 150 ps late or early), four steps above with a late reference at every corner; the one run on transistors gave 17 / 17 / 19 in the CI run of commit de66b0f | met |
| relock_stretch | at most 12 cycles | 17 / 16 / 18 | same runs | stretch row, not met |
| standby_codes | codes kept = 1 | 1 / 1 / 1 | loop, transistor run of the two-run form (extracted line), line codes before standby against after the wake | met |
| det_jitter | at most 50 ps | 29.2 / 34.4 / 16.7 ps | loop, model's settling run, clk_out over 16 locked frames, no handover; the one run on transistors gave 25.8 / 44.5 / 20.0 ps in the CI run of commit de66b0f and again on commit 5581753 (`make loop-one-CORNER` runs of 2026-12-24) | met; the model's figure can pass a transistor miss (pending loop-two-run-everywhere), 44.5 ps at ss_hot on transistors is past 40 ps (pending l6-jitter-budget), and a manual start on transistors at ss_hot misses (row det_jitter_manual_start) |
| lock_slow_cold, det_jitter_slow_cold (rows of `signoff/aramdll.toml`) | locked = 1, at most 50 ps | locked 0, 128.9 ps at ss_hot with -40 °C | loop_one, the whole relock on transistors (extracted line) from four fine steps slow with the reference 150 ps late, slow transistors at 1.71 V and -40 °C with resistors and capacitors high | unmet, pending: lock is held but the own eighth edge alternates by 61.5 ps frame by frame |
| det_jitter_manual_start (row of `signoff/aramdll.toml`) | at most 50 ps | 61.7 ps at ss_hot | loop_manual, a manual start on transistors (extracted line) from four fine steps slow of the lock code checked on transistors, reference 150 ps late from cycle 20, clk_out over the frames after lock; signoff sim run of 2026-12-25 on the circuit of commit 0900e5c | unmet, pending: the first osc period after each injected edge is about 55 ps short at coarse 0 (note "Injection: a short first period after the injected edge at coarse 0") |
| power | at most 10 mW | 3.54 mW at tt | loop at tt, transistor run (extracted line), analog blocks over the ten frames after the wake; the logic's share is not included (the flow bench gives the logic 14.9 mW, pending logic-power) | met for the analog blocks |
| model_agreement | at most 20% | 26.4 / 13.7 / 27.0% | loop, model fitted in the same run against the transistor run, phase error over the ten cycles after the wake | unmet at tt and ff_cold, pending |
| random_jitter | at most 8 ps | 0.888 ps at ss_hot | noise, estimate from .noise and impulse sensitivity, extracted line with the other blocks schematic | met (stretch of 6 ps also met) |
| logic_bench | 0 failures | 11 | logic, Icarus, 46 cases, the logic around the model with the line and block delays of each corner (2 in the listed miss handover_both_ways_ss_hot, and 3 in each of the listed misses reference_drop_N_no_timeout, where a window without a timeout hides the drop from every clock of the logic) | unmet, pending |
| logic_calibration_failure | 1 | 1 | logic, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | logic, Icarus reset test of the whole logic | met |
| line_overlap (signoff/dcdl.toml) | at least 25% | 42.5 / 38.8 / 47.6% | line_delay, the line alone from its driver's input, extracted layout | met |
| dcdl_area | reported | 3536.0 um2 (213.4 by 16.6 um) | `signoff run` of both configurations, drawn layout | reported |
| flow_slack_slow | at least 0 ns | −9.27 ns | flow, routed logic at ss_100C_1v60 with a 5% derate, worst of 40 and 60% reference duty | unmet, pending |
| flow_slack_fast | at least 0 ns | −0.70 ns | flow, same run at ff_n40C_1v95, the ring-rate paths at the fastest ring period | unmet, pending |
| flow_violations | 0 | 0 | flow, same run: routing, antenna and design-rule violations | met |
| flow_derate | at least 5% | 5% | flow, same run | met |

Every figure in the table is the value of the clean-clone CI run of commit 227727e (2026-12-25, build/signoff/aramdll and build/signoff/dcdl of that run), with the delay line extracted from its layout and every other block as schematic, unless its row names the CI run of commit de66b0f, whose loop bench still settled the whole relock on transistors. The loop bench now uses the specification's two-run form at every corner (the note "Loop: the two-run form"), so lock, relock and det_jitter come from the model's settling run, and the count, the correction, standby_codes, power and model_agreement from ten reference cycles on transistors. The cold-lock sweeps of `make model-sweep` were run at commit a4cb13f (`doc/model_sweep.md`, 2026-12-23, model fitted from the schematic line with its estimated wires at each corner): all 67 points of every corner lock within 3.6 µs from 8 start phases, with the first injection within T/8. They have not been run on the extracted line.

The tuning curves of the band codes at tt are in `doc/line_tuning.png` (line_tuning at tt, extracted layout, CI run of commit de66b0f, whose line is the present one, drawn from its log by `python3 bench/line_tuning.py --log LOG --plot doc/line_tuning.png`). The drawn delay line is in `doc/dcdl_layout.png` (`make layout-png`). `doc/line_tuning_extracted.png` sets the coarse codes of the schematic ring with estimated wires (CI run of commit cc5091a) beside those of the ring with the extracted line of commit 4aaff37 at ss_hot (signoff sim run of 2026-12-23), drawn by `scripts/plot_tuning_pair.py`: code (0, 0) falls from 996.3 to 844.4 MHz, a ratio of 0.848, and coarse_overlap from 35.6 to 26.9%. The transistor runs of the loop's two-run form on the extracted line are in `doc/lock_tt.png`, `doc/lock_ss_hot.png` and `doc/lock_ff_cold.png`, drawn by `scripts/plot_lock.py` from the waveforms of the loop runs of the CI run of commit 227727e. Each shows the first start at the stored codes, the standby, and the ten reference cycles after the wake. The phase noise of clk_out by source at ss_hot is in `doc/phase_noise.png`, drawn by `bench/noise.py` from the budget of the noise bench at ss_hot in the CI run of commit de66b0f (extracted layout, 0.905 ps rms, against 0.888 ps in the CI run of commit 227727e) and redrawn by `make noise-plot`.

## Sign-off

The project needs the `signoff` command, which is installed on the development machines and in CI. `signoff run signoff/aramdll.toml` runs every bench of the configuration at the typical, slow and fast corners and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS means that the IP is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is the state of this release.

## Getting started

The tools are ngspice 45 with d_cosim, Icarus Verilog, Yosys, Magic, Netgen, KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, `signoff`, and Python 3 with the packages in `requirements.txt`. On a fresh machine, two commands are enough:

```
make loop-tt    # runs the loop bench at tt and writes build/loop-tt/lock_tt.png
make test       # runs every test, then signoff run, then prints signoff/pending
```

Both install the Python packages first. `make loop-tt` draws the delay line and runs the loop bench at tt through `signoff sim`, and prints the bench's progress lines as they come. It fits the model at tt from short block runs, runs the four relock start cases in the model, checks the lock code on transistors, and then makes the specification's two-run form of the worst case. The model's relock is the settling run, which gives lock, relock and jitter. The transistor run starts from the stored codes four fine steps off lock, goes through standby and a wake with a 150 ps phase step, and runs ten reference cycles, in which the ring must make eight rising edges a frame and the fine code must move toward lock. On the extracted line this takes about 25 minutes. `make loop-one-tt` runs the whole relock on transistors instead, until lock has been held for 16 reference cycles, in about 45 minutes (also `loop-ss_hot`, `loop-one-ff_cold` and so on). The bench loop_manual (`bench/loop.py --manual-start`, run by `signoff sim signoff/aramdll.toml loop_manual --corner ss_hot`) writes the stored codes four fine steps slow of the lock code with CTRL.manual and no hold, and settles the whole start on transistors with the reference 150 ps late from cycle 20, in about 50 minutes.

In the CI run of 2026-12-26 on a clean clone of commit ed1d619, `.ci/run` passed in 98 minutes on 8 cores with an empty HOME on an otherwise idle machine and took 485 core-minutes (28,585 s user and 491 s system), signoff's spec check 78 minutes (4,674 s) and its three planted faults 877 s; the duty bench now runs 60 mismatch samples, each with a second run of its code without mismatch. In the CI run of 2026-12-25 on a clean clone of commit 227727e, `.ci/run` passed in 77 minutes on 8 cores with an empty HOME and took 353 core-minutes (20,801 s user and 362 s system), so it would not pass in 120 minutes on a 2-core machine (pending ci-time); another loop run of 2,192 s of ngspice shared the machine during its first 20 minutes. signoff's spec check took 65 minutes (3,893 s) and its three planted faults 9 minutes (536 s). The bench loop_one, the whole relock on transistors at ss and -40 °C, took a model fit of 531 s and 2,042 s of ngspice for 61 reference cycles, and the loop bench's transistor runs 1,295 to 1,444 s a corner. The CI run of 2026-12-25 on a clean clone of commit 0900e5c (same circuit, with up to ten other simulations on the machine) passed in 101 minutes and took 386 core-minutes (22,781 s user and 408 s system). In the CI run of 2026-12-24 on a clean clone of commit 5a8680b, `.ci/run` passed in 42 minutes on 8 cores with an empty HOME and took 243 core-minutes of user and system time (14,289 s user and 308 s system), against 331 core-minutes for commit de66b0f. signoff's spec check took 32 minutes (1,919 s), its three planted faults 8 minutes (454 s) and the drawn line's own configuration 2 minutes. The loop bench took 1,347, 1,291 and 1,346 s at tt, ss_hot and ff_cold, of which 243 to 271 s were its block fits and 931 to 1,061 s the transistor run of the two-run form, the flow 21 minutes of wall time on 8 cores (73 core-minutes in its stock steps), the model bench 256 to 287 s a corner, and line_tuning 439 to 634 s. The transient decks of the block benches use ngspice's KLU solver (note "Block benches on KLU").

## Layout of the project

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block, and `mdll_core.sp`, which wires them |
| analog/behav/ | behavioural versions of every block with the same ports |
| rtl/ | the logic in SystemVerilog, with `aramdll_logic` as its top, built for d_cosim by `make rtl` |
| layout/ | the Magic script that draws the delay line dcdl from kit transistors (`make layout`, `make layout-drc`, `make layout-png`; the note "Delay line layout") |
| model/ | the real-number model of the IP around the logic, and its user guide |
| bench/ | block testbenches and the sign-off benches (line_tuning, line_steps, duty, noise, model, loop and logic) |
| flow/ | the OpenROAD flow of the logic on sky130hd: its configuration, constraints and the script of the flow bench (`make flow`, the note "Timing of the logic on sky130hd") |
| scripts/ | waveform measurements, the lock plot and the layout plot |
| tests/ | pytest tests, Icarus benches in `tests/rtl/` and `tests/logic/`, test inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| mk/ | make targets of single benches (`make model-tt`, `make logic-bench`, `make noise-plot`, `make line_steps-corner`) and of runs outside CI: the model's cold-lock sweeps (`make -j3 model-sweep`, results in `doc/model_sweep.md`) and the open ring over the whole code space (`make line-sweep-tt`, also at ss_hot and ff_cold), whose ends of coarse 5 to 14 CI no longer measures |
| signoff/ | the configuration, the specification's limits and the pending list |
| doc/ | the logic's user guide, the design review table and the design notes |

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref_in | input | reference, 75 to 100 MHz, 1.8 V CMOS |
| rst_n | input | reset, active low, release synchronised to the reference |
| stby | input | standby, synchronised to the reference; div8 stops the ring with osc low and every code is kept, and the last clk_out pulses before the stop can be shorter than half a period |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | input | register write port, sampled on the reference |
| reg_rdata[7:0] | output | register read data |
| clk_out | output | output clock, rated load 0.5 pF |
| lock, lol, cal_fail | output | lock, loss of lock (sticky), calibration failed |
| coarse[3:0], fine[7:0] | output | code readback |
| vdd, vss | supply | 1.8 V |

## Registers

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CTRL | rw | 0x10 | bit 0 run, bit 1 manual (start from the stored codes), bit 2 hold, bits 4:3 F, bit 5 clear_lol, bits 7:6 reserved |
| 1 | STATUS | r | 0x00 | bit 0 lock, bit 1 lol, bit 2 cal_fail, bit 3 ref_lost, bit 4 refused, bits 7:5 state |
| 2 | COARSE | rw | 8 | stored coarse code, 0 to 14, and 0 only with a stored fine code of 8 or more; reads the code in use |
| 3 | FINE | rw | 128 | stored fine code, 0 to 255, and 8 or more with a stored coarse code of 0; reads the code in use |
| 4 | K | rw | 190 | coarse step in fine LSBs, 16 to 240 |
| 5 | LOCKCFG | rw | 0x16 | bits 3:0 lock window in decisions (4 to 15), bits 7:4 least sign changes (1 to 8); a write takes effect within one window |
| 6 | CAUSE | r | 0x00 | bits 1:0 cause of cal_fail: 0 none, 1 ring too slow at the fastest code, 2 ring too fast at the slowest code, 3 no window closed by the reference after every retry; bits 7:2 read 0 |

The fastest code that the search, the loop and a manual write can reach is (0, 8), so the ring never runs faster than its period there. A write out of range, one that would make the stored code faster than (0, 8), to a reserved bit, to STATUS, to CAUSE or to an unused address is refused: it changes nothing but STATUS.refused. After reset, set CTRL.run and the logic searches the code with the ring open, learns K and tracks. A first window that times out after the search is retried with the fine code moved toward fast by 8, 16 and 32 LSB, then with a search at the neighbouring coarse code, and only then does cal_fail rise, with its cause in CAUSE. With CTRL.manual it starts from the stored COARSE, FINE and K instead. `doc/logic.md` gives the states, the start-up and standby sequences and the flags.

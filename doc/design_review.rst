Design review
=============

The plan of aramdll was reviewed before design work by reviewers who had only the specification and the plan. Each finding below names the case that fails, its severity, the fix taken into the design, and the test or run that covers it. Where the part is not built or not met yet, the last column gives the key of its row in ``signoff/pending``. A second review of the revised plan found the cases S1 to S5, which were worked by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the decision at reference edge n taken at n+1 and loaded at count 4, the code acts half at n+2 and whole at n+3. The noiseless integrator settles into a period-8 limit cycle with one or two sign changes in 8 decisions, so a rule needing three never sets lock.
     - breaks lock, relock and cold lock
     - The exact latency is modelled. The first sign change takes back the steps still in flight. Lock needs 8 decisions with at least 2 sign changes, a fine span of at most 2 LSB and every window closed by the reference.
     - ``tests/rtl/tb_integrator.sv`` (Icarus, ``make test-rtl``) from +4 and -4 LSB, target fraction swept, F from 0 to 3. Loop bench at tt (row lock_typical). Relock at every corner: ``aramdll:spec:relock``.
   * - R2
     - With a 7-bit fine code, 25% overlap and 50 ps of jitter contradict at ss_hot. A 220 ps coarse step needs an LSB above the cap that jitter sets.
     - breaks coarse_overlap or det_jitter
     - 8-bit fine code as 15 segments of 16 units and 15 single units (30 bits). The LSB is at least the coarse step over 190.
     - line_tuning ``overlap_min_pct`` at every corner (row coarse_overlap). Loop ``dj_pp_ps`` (row det_jitter).
   * - R3
     - A seven-stage fixed path gives 640 to 725 MHz at code (0, 0) at ss_hot, so the search ends at code 0 and raises cal_fail.
     - breaks range_high and lock at ss_hot
     - Fixed path of at most four stages. The multiplexer's first level is folded into the lattice's last return NAND, one ring buffer drives div8, st_retime and outbuf, and the ring may use low-Vt devices. 16 elements.
     - line_tuning ``f_max_mhz`` at ss_hot (row range_high), which is code (0, 0).
   * - R4
     - With fine at mid-scale during the coarse decisions, 38 to 40% of targets lie out of the chosen code's fine reach. The first eighth edge lands outside the window and the loop can false-lock about 6% low.
     - breaks cold lock, false lock
     - Coarse decisions with fine at 16, fine decisions repeated at the next coarse code when fine ends within 16 of an end, lock only on windows closed by the reference.
     - Logic bench (Icarus, logic around the model): cold lock at 75 and 100 MHz on line speeds of tt, ss_hot and ff_cold, and injection withheld never sets lock. Model bench ``cold_lock_us`` at every corner over 8 reference phases (row cold_lock). The model's sweep across two coarse intervals in 1/20 steps and across 75 to 100 MHz at each corner (``make model-sweep``, outside CI, page Model cold-lock sweeps) shows no carry at entry and no cal_fail, but the first injection passes T/8 at 8 to 15 of 67 points a corner, and at ss_hot 5 points never lock because the first window times out: ``r4-first-injection``.
   * - R5
     - The count crossed as Gray count and phase on two synchronisers. A reference edge just after the phase wraps reads 8 counts low and flips a decision.
     - breaks cold lock intermittently
     - One snapshot of count and phase, captured on one flop bank and then synchronised. S2 below changes how the phase is captured.
     - ``tests/rtl/tb_count.sv`` (one-bank snapshot, 16 start phases and 6 ring periods, ``make test-rtl``) and the logic bench's count_start_phase (start phase swept across a frame in 50 ps steps, every count within one). The gate-level run of the routed logic with flow timing: ``rtl-gate-level``.
   * - R6
     - st_retime had no reset. A power-up state with element 0 past-turn stops the lattice, so the ring never runs and no code ever loads.
     - breaks the loop at power-up
     - Every st_retime flop presets to the legal code (8, 128) from reset while the ring is stopped. div8 resets to a known count.
     - ``make test-r6``, the transistor loop at tt started with element 0 past-turn by .ic, which must show the ring running within four reference cycles of the run request. The fault entry that removes the preset: ``fault-st-retime-preset``.
   * - R7
     - K estimated from 16-cycle counts is only 25% accurate, so a handover puts each eighth edge 78 ps off and loss of lock latches.
     - breaks det_jitter and lol in service
     - K learned in closed loop by trial handovers and relearned at each handover, whole-LSB steps and a paused one-sign counter after a handover.
     - LEARN and the relearn at a handover in ``tests/rtl/tb_sequence.sv``. The logic bench's handover_both_ways is a listed miss for the first crossing each way, whose K is measured at the home code and not at the fine end (``aramdll:spec:logic_bench``). Ten transistor cycles across a carry: ``case-s5-handover-jitter``.
   * - R8
     - One to three missing reference edges give a 10% runt after a timeout, or lose injection for good with the watchdog quiet.
     - breaks the loop, wrong flags
     - A timeout is a lost reference: injection off until the ring is stopped and restarted on a reference edge. lol set and lock cleared at once by the watchdog.
     - The watchdog and REF_LOST in ``tests/rtl/tb_sequence.sv``, and the logic bench's reference_drop_1 to _3 and reference_stuck_low (model): lol high and lock low during the outage, no clk_out pulse under 40% of the period. reference_stuck_high passes in the model, whose window opens only while the reference is low. The transistor window does not keep that rule yet (``window-reference-low``). The window timeout on transistors: ``window-timeout``.
   * - R9
     - Standby entry cut the ring at an arbitrary point and gave a 28 to 36% pulse on clk_out.
     - short pulse on clk_out
     - run is retimed in div8, so the ring stops only after a whole pulse with osc low.
     - div8 retimes run (``bench/div8.sp``). The logic bench's standby_sweep (25 stby edges across a reference cycle, model) and the loop bench's ``codes_kept`` on transistors (row standby_codes).
   * - R10
     - At ss_hot the 800 MHz point lies in coarse code 0, which the search never measures, so it raises cal_fail.
     - breaks cold lock at ss_hot
     - At an end code the search counts once more with fine at its far end, and raises cal_fail only if that misses too.
     - ``tests/rtl/tb_sar.sv`` (coarse 0 ends without cal_fail, both ends that miss raise it) and the logic bench's calibration_too_slow and calibration_too_fast (row logic_calibration_failure). Model bench at ss_hot (row cold_lock).
   * - R11
     - The loop as first planned had 3,000 to 4,100 devices and would take 30 to 40 minutes a corner.
     - breaks lock rows by time-out
     - 16 elements, 62 gated flops, wide fine segments, at most 2,500 devices, and the two-run form where a corner would take over 25 minutes.
     - Timing of two reference cycles at tt and ff_cold in ``doc/notes/loop-cpu-time.md``. The loop bench of this release ran 1,592, 1,441 and 1,791 s of ngspice at tt, ss_hot and ff_cold in one run each (61 reference cycles at most, signoff sim on a loaded machine), so every corner runs the whole loop in one run; the two-run form stays listed as ``two-run-form``.
   * - S1
     - Lock at 1.71 V, wake from standby at 1.89 V. The stored codes put the eighth edge 0.64 T early, past the 0.4 T timeout, so REF_LOST restarts with the same codes for ever.
     - breaks relock after a supply change
     - A restart that times out or misses its window while the reference is present goes to OPEN and SAR instead of retrying the stored codes. The logic bench gets a wake-up case with a 10% period error.
     - The stale-codes case of ``tests/rtl/tb_sequence.sv`` and the logic bench's wake_period_error, in which the reference is 10% slower across standby and the logic goes back to SAR and relocks (model).
   * - S2
     - The Johnson phase captured on div_clk, the counter's own output, is always the same, so the count moves in steps of 8 and SAR can settle 6% off.
     - breaks cold lock for some starting phases
     - The snapshot request is synchronised to the ring clock and q[3:0] is captured beside div8 on that ring edge. The Gray count is taken at the following div_clk edge. The logic bench sweeps the starting phase.
     - ``tests/rtl/tb_count.sv`` and the logic bench's count_start_phase (see R5).
   * - S3
     - With a fine range of 1.34 coarse steps, K is about 190 LSB, so from fine code 128 neither neighbour code can settle and LEARN never ends.
     - breaks cold lock
     - K is first estimated from open-ring counts during SAR. LEARN skips a neighbour that is absent or out of fine range and refines K once the fine code enters that overlap.
     - The cold start of ``tests/rtl/tb_sequence.sv``, in which LEARN skips a neighbour out of fine range, and the logic bench's cold-lock cases.
   * - S4
     - If S, T and F may switch only while the whole line is empty, the window is one multiplexer delay, shorter than the flop and clock path at ss_hot.
     - short pulse on a coarse step
     - The window is wider than the plan assumed, because only the elements around the turn point change. A scan of coarse steps found runts only on upward steps outside 0.25 T to 0.75 T after the osc edge whose polarity follows the parity of the lower code (``doc/notes/ring-glitch-window.md``). st_retime now loads each element on the ring clock edge after which its own input is low: even elements on the falling edge inside count 4, odd elements on the rising edge that ends it. Fine bits that rise load with the even elements and fine bits that fall on the next falling edge, so no half period is cut short (``doc/notes/st_retime-switching-window.md``).
     - line_steps bench at every corner (row min_pulse): 41.8, 42.5 and 43.0% at tt, ss_hot and ff_cold with st_retime clocked from osc (``doc/notes/st_retime-osc-clock.md``). The planted fault line-steps-st-retime-clock-phase (the st_retime clock buffer fed from the inverted input node) gives 0.8% at tt and 39.6% at ff_cold in line_steps.
   * - S5
     - A handover in lock returns to whole-LSB steps with steps in flight, so the eighth-edge error swings by 2.5 LSB, about 46 ps at ss_hot, and the loop bench never makes a handover.
     - breaks det_jitter in service
     - Keep 2^-F LSB steps after a handover made in lock and budget the error in K. Include a handover in both directions in dj_pp_ps at every corner.
     - The handover in lock of ``tests/rtl/tb_sequence.sv`` keeps 2^-F steps, lock and lol. The logic bench's handover_both_ways is a listed miss, and no transistor run makes a handover yet: ``case-s5-handover-jitter``.
Review of the first transistor loop
-----------------------------------

The first closed loop on transistors was reviewed by reading its netlists, benches, logic, notes and CI output, with one block bench run at three corners. Each finding below was checked against the netlists and the CI run of the first loop.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The detector compares the tap (output of the replica return NAND3) with ref_buf (input of the reference NAND3), so at lock the injected edge reaches osc one reference-NAND3 delay after the ring's own edge would have: 48, 71 and 33 ps at tt, ss_hot and ff_cold.
     - breaks det_jitter at ss_hot
     - Clock the detector from a copy of the reference NAND3 loaded like ref_b, and zero the offset there with the loop's loads. A rework of inj_mux and bbpd that does this is kept in the project history (``doc/notes/ring-rework-not-landed.md``), but it is not in the design, because the loop with it did not lock at tt.
     - ``l1-matched-points``. The loop bench prints ``inj_offset_ps``, the mean of the own eighth edge at the tap against the ref_buf edge over the locked frames (0.5, 1.1 and -1.7 ps at tt, ss_hot and ff_cold, schematic). The sawtooth shows in dj_pp_ps at ss_hot, 96.3 ps (``aramdll:spec:det_jitter``).
   * - L2
     - mdll_core has no wire loads between blocks, and the bbpd offset was tuned with bench loads that differ from the loop's.
     - det_jitter, lock
     - Estimated wire loads on every net between blocks in mdll_core, and a bbpd bench that loads each input as the loop does. The loop deck loads every logic input with a kit buffer. The wire loads are part of the rework that is not landed.
     - ``l2-wire-loads`` and ``bbpd-offset-retune``.
   * - L3
     - The lock figure accepted lock held for two reference cycles, and the CI run held it for 13, fewer than the 16 decisions that loss of lock needs.
     - lock figures weaker than they read
     - locked = 1 only with lock held for at least 16 reference cycles, every window closed by the reference, and the own eighth edge bounded in every locked frame. dj_pp_ps and power_mw are taken over those 16 frames. The transient ends 16 cycles after lock is set.
     - Loop bench at every corner (rows lock_typical and lock): lock held for 17 reference cycles at tt, ss_hot and ff_cold, every window closed by the reference, own eighth edge within 29.8 ps (schematic).
   * - L4
     - The fine unit's nmos-switched and pmos-switched halves track differently over corners, and ring duty falls to 39.7% at ff_cold at band codes with heavy fine load.
     - breaks duty_low
     - Fine units that load both edges alike and an outbuf whose rise and fall match over corners. A transmission-gate fine unit was tried with the rework and is kept in the project history. It left the band duty at 44.0 to 51.8%, because the balance of the multiplexer's output NAND2 under the fine load sets it.
     - line_tuning prints ``ring_duty_min_pct`` and ``ring_duty_max_pct`` at band codes, and the duty bench runs ten mismatch samples a corner (rows duty_low and duty_high). Open: ``aramdll:spec:duty_low``, ``ring-duty-band``.
   * - L5
     - The integrator counted every decision from the first reference edge, including those of a stopped ring and of a free-running ring before injection, and the bench hid the start with timing tuned at tt.
     - breaks relock, lock at other corners
     - No decision counts until a frame closed by the reference has run whole at the loaded code. The loop bench starts through the IP's own restart: it writes the stored codes through the register port, runs the loop held, enters standby and wakes, with no per-corner timing table.
     - Decision gating in ``tests/rtl/tb_sequence.sv``. Loop bench at every corner (rows relock and lock): relock in 16, 16 and 21 reference cycles at tt, ss_hot and ff_cold (schematic), and the model agrees within 1.8, 9.8 and 10.2% (row model_agreement).
   * - L6
     - The fraction of the integrator is truncated, so in lock the code toggles between two whole LSBs from frame to frame, 27 ps at the eighth edge at tt, and the LSB varies 2.4 times across the fine range.
     - det_jitter margin
     - Budget skew, dither and handover per corner, and apply the fraction inside the frame where the sum passes 40 ps.
     - ``l6-jitter-budget``.

Review of logic, model and corners
----------------------------------

The loop with its sequencer, registers, watchdog and real-number model, locking at tt, ss_hot and ff_cold, was reviewed by reading the netlists, benches, logic, model and notes, with open-ring runs at ss_hot at coarse 0 and checks that drove the fitted model at every corner through cases the project's benches did not run. The last column names the test or run of this release that shows each case gone, or its row in ``signoff/pending``. Loop, line_tuning, model and logic runs are ``signoff sim`` runs of 2026-12-23 on this release's tree (schematic) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The whole fine array sits on osc behind the multiplexer's output NAND2, so osc turns back mid-ramp at coarse 0 (0.30 to 1.36 V at (0, 64) at ss_hot), and the 510 off switches hold (0, 0) at 962 MHz at ss_hot, too little margin for the drawn line.
     - breaks det_jitter, duty, range after layout
     - Split fine loads on osc and ring with a copy on the tap, wider return and tap NAND3, and a stronger output NAND2. Built and run in the loop, but not landed: osc came within 2.2% of each rail, (0, 0) reached 1119 MHz at ss_hot and both duty rows were met, yet an injection at coarse 0 shortened the next period by about 259 ps at ss_hot and det_jitter there rose to 256 ps (``doc/notes/ring-split-fine-loads-not-landed.md``).
     - line_tuning now prints ``osc_high_min_pct``, ``osc_low_max_pct`` and ``f_code0_mhz`` at every corner: osc's lowest high level 60.7 / 64.8 / 58.1% and highest low level 28.0 / 31.6 / 26.6% of vdd, both at (0, 255), at tt / ss_hot / ff_cold, (0, 0) at 961 MHz at ss_hot. Open: ``osc-swing-code0``, ``aramdll:spec:duty_low``, ``aramdll:spec:duty_high``.
   * - M2
     - det_jitter 98.8 ps at ss_hot: sawtooth from the unmatched detector points (L1), the truncated fraction (L6) and two ring shapes (M1).
     - breaks det_jitter
     - The matched-point detector balanced at osc with the loop's loads was built with M1 and is not landed with it. The frame-dithered fraction is not built.
     - Loop ``dj_pp_ps`` 44.5 / 98.9 / 25.5 ps at tt / ss_hot / ff_cold with ``inj_offset_ps`` and ``model_dj_pp_ps`` (68.2 / 136.0 / 40.3 ps) beside it. Open after three attempts: ``aramdll:spec:det_jitter``, ``l1-matched-points``, ``l6-jitter-budget``.
   * - M3
     - The code search lasted 303 to 319 reference cycles and ended mid-segment, so the first injection landed up to 0.24 T off and cold lock passed 4 µs below 100 MHz.
     - breaks cold lock below 100 MHz, first injection
     - Coarse decisions on 4-cycle counts, fine bits 7 to 5 on 8-cycle counts, no trials only for K, the end at the interpolated crossing rounded toward fast, then the bang-bang walk of 8, 4, 2 and 1 LSB (``doc/logic.md``).
     - Logic bench cold lock at 75, 83, 91, 98 and 100 MHz on the line of each corner (15 cases, all pass). ``make model-sweep`` at every corner on this release (``doc/model_sweep.md``): at tt and ff_cold all 67 points pass; at ss_hot every point from 75 to 100 MHz locks within 2.70 µs, but the first injection lies 0.135 T off at 81 and 87 MHz, just past T/8 (``r4-first-injection``), and 120.1 MHz, outside the range, does not lock.
   * - M4
     - A timed-out first window sent the sequencer back to the same deterministic search, so at ss_hot with a 91 or 98 MHz reference the IP never locked and never raised cal_fail.
     - breaks lock inside the reference range
     - Retries with the fine code moved toward fast by 8, 16 and 32 LSB, then a search at the neighbouring coarse code, then cal_fail with its cause in the new CAUSE register.
     - Logic bench cases first_window_retry, first_window_neighbour and first_window_never (all pass, the last with cal_fail and CAUSE 3). Model sweeps at ss_hot over 75 to 100 MHz (``doc/model_sweep.md``).
   * - M5
     - One missing reference edge in lock: the window waits for the next reference edge, so clk_out holds one low phase of about 10.7 ns and no flag rises.
     - loses clock cycles silently
     - A window timeout on transistors through a poly-resistor ramp was built with its window bench, but in the closed loop it let the ring run free with injected held high at tt, and its restart window timed out with the split fine loads at ss_hot, so it is not landed (``doc/notes/window-timeout.md``).
     - Open: ``window-timeout``. The logic bench's reference_drop cases (1, 2 and 3 edges, every corner's line) pass with the architecture's 0.4 T timeout in the model, which the transistors do not have yet.
   * - M6
     - A coarse handover made in lock lost the window at every corner in the model, because the first crossing each way used the K learned at the home code.
     - breaks lock in service and the 40% pulse invariant
     - LEARN trials search at the neighbour when a trial misses, and a handover in lock keeps 2^-F steps; K at the fine end is not learned (``doc/notes/logic-handover-fine-end-k.md``).
     - Open: the logic bench's handover cases at the three corners' lines are listed misses (``aramdll:spec:logic_bench``, ``m6-k-at-fine-end``); the transistor run across a handover is part of ``case-s5-handover-jitter``.
   * - M7
     - The model's injection delay came from a restart of a stopped ring, so its steady eighth-edge offset was 72, 200 and 45 ps and it could not predict det_jitter.
     - model fidelity
     - The injection delay is fitted from injections into the running ring at the model's lock code, repeated until that code holds; the model prints its own jitter (``doc/notes/model-injection-delay.md``).
     - The model bench prints ``model_dj_pp_ps``, and the loop bench prints it beside ``dj_pp_ps`` at every corner (row M2 above); ``model_error_pct`` 8.7 / 14.0 / 7.4% (row model_agreement).

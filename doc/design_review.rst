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
     - Logic bench (Icarus, logic around the model): cold lock at 75, 83, 91, 98 and 100 MHz on line speeds of tt, ss_hot and ff_cold, and injection withheld never sets lock. Model bench ``cold_lock_us`` at every corner over 8 reference phases (row cold_lock). The model's sweep across two coarse intervals in 1/20 steps and across 75 to 100 MHz at each corner (``make model-sweep`` at commit a4cb13f, 2026-12-23, outside CI, page Model cold-lock sweeps): all 67 points of every corner lock within 3.6 µs from all 8 start phases, with no carry at entry, no cal_fail and the first injection within T/8 (largest 0.117 T, at ff_cold).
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
     - run is retimed in div8, so the ring stops with osc low. An edge already in the line can raise run once more, so the last pulses before a stop can still be short.
     - div8 retimes run (``bench/div8.sp``). The logic bench's standby_sweep (25 stby edges across a reference cycle) runs on the model, which stops after a whole pulse; no transistor run with the stby edge swept has been made (``standby-stop-pulse``). The loop bench's ``codes_kept`` on transistors (row standby_codes).
   * - R10
     - At ss_hot the 800 MHz point lies in coarse code 0, which the search never measures, so it raises cal_fail.
     - breaks cold lock at ss_hot
     - At an end code the search counts once more with fine at its far end, and raises cal_fail only if that misses too.
     - ``tests/rtl/tb_sar.sv`` (coarse 0 ends without cal_fail, both ends that miss raise it) and the logic bench's calibration_too_slow and calibration_too_fast (row logic_calibration_failure). Model bench at ss_hot (row cold_lock).
   * - R11
     - The loop as first planned had 3,000 to 4,100 devices and would take 30 to 40 minutes a corner.
     - breaks lock rows by time-out
     - 16 elements, 62 gated flops, wide fine segments, at most 2,500 devices, and the two-run form where a corner would take over 25 minutes.
     - Timing of two reference cycles at tt and ff_cold in the note "Loop: CPU time of the transistor loop". In the clean-clone CI run of commit de66b0f the one run took 1,735, 1,631 and 1,888 s of ngspice at tt, ss_hot and ff_cold, so the loop bench now uses the two-run form at every corner, whose transistor run took 991, 931 and 1,061 s (CI run of commit 5a8680b); ``loop-two-run-everywhere``.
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
     - The window is wider than the plan assumed, because only the elements around the turn point change. A scan of coarse steps found runts only on upward steps outside 0.25 T to 0.75 T after the osc edge whose polarity follows the parity of the lower code (note "Runt pulses on an upward coarse step"). st_retime now loads each element on the ring clock edge after which its own input is low: even elements on the falling edge inside count 4, odd elements on the rising edge that ends it. Fine bits that rise load with the even elements and fine bits that fall on the next falling edge, so no half period is cut short (note "st_retime: coarse steps loaded on one ring edge").
     - line_steps bench at every corner (row min_pulse): 46.7, 45.3 and 48.0% at tt, ss_hot and ff_cold with st_retime clocked from osc (CI run of commit cc5091a on a clean clone, 2026-12-23, schematic; the note "st_retime clocked from osc"). In the fault stage of the same run the planted fault line-steps-st-retime-clock-phase (the st_retime clock buffer fed from the inverted input node) gives 35.9, 30.0 and 4.3%.
   * - S5
     - A handover in lock returns to whole-LSB steps with steps in flight, so the eighth-edge error swings by 2.5 LSB, about 46 ps at ss_hot, and the loop bench never makes a handover.
     - breaks det_jitter in service
     - Keep 2^-F LSB steps after a handover made in lock and budget the error in K. Include a handover in both directions in dj_pp_ps at every corner.
     - The handover in lock of ``tests/rtl/tb_sequence.sv`` keeps 2^-F steps, lock and lol. The logic bench's handover_both_ways passes on the tt and ff_cold lines and is a listed miss on the ss_hot line. The transistor run across a handover (``make loop-handover-tt``, outside CI, the note "Loop: a coarse handover in lock on transistors") made no crossing in lock in four attempts on the previous ring and logic, so dj_pp_ps includes no handover: ``case-s5-handover-jitter``.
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
     - Clock the detector from a copy of the reference NAND3 loaded like ref_b, and zero the offset there with the loop's loads. The detector now compares the tap with its own copy of the reference NAND3, with every load but its inverter taken off the copy so that the loop locks at every corner (note "Detector balanced at osc with the loop's loads", the note "Ring fall after an injected edge at coarse 0"). The first rework of inj_mux and bbpd, which did not lock at tt, is kept in the project history (note "The reworked injection path did not lock at tt").
     - The loop bench prints ``inj_offset_ps``, the injected period at osc minus the mean of the frame's other seven over the locked frames: 47.7, 51.2 and 14.9 ps at tt, ss_hot and ff_cold (CI run of commit cc5091a on a clean clone, 2026-12-23, schematic), against the aim of 5 ps, which the ring note shows cannot be met together with the loop's 50 ps lock bound: ``l1-matched-points``. dj_pp_ps is 35.5, 36.4 and 23.4 ps, so det_jitter is met at every corner.
   * - L2
     - mdll_core has no wire loads between blocks, and the bbpd offset was tuned with bench loads that differ from the loop's.
     - det_jitter, lock
     - Estimated wire loads on every net between blocks in mdll_core, and a bbpd bench that loads each input as the loop does. The loop deck loads every logic input with a kit buffer. The line_tuning and model decks carry the core's wires on osc, ring and gate.
     - The ccw_ capacitors of ``analog/mdll_core.sp`` and of each block, in every loop run of the CI run of commit cc5091a. The detector bench (``make bbpd-corners``, outside CI) finds its own code and prints ``threshold_ps``, but the balance was set by loop runs and not by that bench: ``bbpd-offset-retune``.
   * - L3
     - The lock figure accepted lock held for two reference cycles, and the CI run held it for 13, fewer than the 16 decisions that loss of lock needs.
     - lock figures weaker than they read
     - locked = 1 only with lock held for at least 16 reference cycles, every window closed by the reference, and the own eighth edge bounded in every locked frame. dj_pp_ps and power_mw are taken over those 16 frames. The transient ends 16 cycles after lock is set.
     - Loop bench at every corner (rows lock_typical and lock): lock held for 17 reference cycles at tt, ss_hot and ff_cold, every window closed by the reference, own eighth edge within 12.1, 23.8 and 16.0 ps of the reference in every locked frame (CI run of commit cc5091a on a clean clone, 2026-12-23, schematic).
   * - L4
     - The fine unit's nmos-switched and pmos-switched halves track differently over corners, and ring duty falls to 39.7% at ff_cold at band codes with heavy fine load.
     - breaks duty_low
     - Fine units that load both edges alike and an outbuf whose rise and fall match over corners. A transmission-gate fine unit was tried with the rework and is kept in the project history. It left the band duty at 44.0 to 51.8%, because the balance of the multiplexer's output NAND2 under the fine load sets it.
     - line_tuning prints ``ring_duty_min_pct`` and ``ring_duty_max_pct`` at band codes: 47.2 to 53.6, 50.5 to 54.2 and 50.1 to 52.1% at tt, ss_hot and ff_cold on the extracted line with the wider x0 pmos of element 0 (note "Duty of clk_out at ss_hot on the extracted line"). The duty bench runs ten mismatch samples a corner (rows duty_low and duty_high): clk_out duty 47.3 to 50.4, 49.0 to 52.8 and 50.5 to 52.9%, so both rows are met (CI run of commit de66b0f on a clean clone, 2026-12-24, extracted line).
   * - L5
     - The integrator counted every decision from the first reference edge, including those of a stopped ring and of a free-running ring before injection, and the bench hid the start with timing tuned at tt.
     - breaks relock, lock at other corners
     - No decision counts until a frame closed by the reference has run whole at the loaded code. The loop bench starts through the IP's own restart: it writes the stored codes through the register port, runs the loop held, enters standby and wakes, with no per-corner timing table.
     - Decision gating in ``tests/rtl/tb_sequence.sv``. Loop bench at every corner (rows relock and lock): relock in 24, 16 and 23 reference cycles at tt, ss_hot and ff_cold, and the model agrees within 9.2, 5.2 and 4.0% (row model_agreement; CI run of commit cc5091a on a clean clone, 2026-12-23, schematic).
   * - L6
     - The fraction of the integrator is truncated, so in lock the code toggles between two whole LSBs from frame to frame, 27 ps at the eighth edge at tt, and the LSB varies 2.4 times across the fine range.
     - det_jitter margin
     - Budget skew, dither and handover per corner, and apply the fraction inside the frame where the sum passes 40 ps.
     - ``l6-jitter-budget``.

Review of logic, model and corners
----------------------------------

The loop with its sequencer, registers, watchdog and real-number model, locking at tt, ss_hot and ff_cold, was reviewed by reading the netlists, benches, logic, model and notes, with open-ring runs at ss_hot at coarse 0 and checks that drove the fitted model at every corner through cases the project's benches did not run. The last column names the test or run that shows each case gone, or its row in ``signoff/pending``. Loop, line_tuning, line_steps, duty, model and logic figures are from the CI run of commit cc5091a on a clean clone, 2026-12-23, schematic; the model sweeps are from ``make model-sweep`` at commit a4cb13f, 2026-12-23, outside CI, page Model cold-lock sweeps.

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
     - Fine loads on both always-active ring nodes, with a light share on ring: each segment puts 10 units on osc and 6 on ring, 12 of the 15 single units sit on osc, an osc unit is 1.2 times the ring unit, and the tap carries a copy of ring's share. The return and tap NAND3 pull-down is 6.30 µm and the gate driver releases faster (note "Ring fall after an injected edge at coarse 0"). An even split, tried first, lost the ring's fall after an injection at coarse 0 and was not landed (note "Split fine loads and matched-point detector, not landed").
     - line_tuning at every corner (CI run of commit cc5091a on a clean clone, 2026-12-23, schematic): osc's lowest high level 99.4, 99.4 and 99.3% and highest low level 2.3, 3.9 and 1.6% of vdd, both at (0, 255), at tt, ss_hot and ff_cold, so osc swings within 10% of each rail at every band code. (0, 0) at 1398, 996 and 1975 MHz and coarse_overlap 43.7, 35.6 and 50.1%. (0, 0) at ss_hot lies 4 MHz under the plan's 1000 MHz margin for the drawn line: ``ring-code0-margin``. No bench measures the ring node itself; scratch waveforms give it 89.6% of vdd high at (0, 0) at ff_cold (ring note). duty_low is met; open: ``aramdll:spec:duty_high``.
   * - M2
     - det_jitter 98.8 ps at ss_hot: sawtooth from the unmatched detector points (L1), the truncated fraction (L6) and two ring shapes (M1).
     - breaks det_jitter
     - The light ring share (M1) and the detector's own copy of the reference NAND3 (L1). The frame-dithered fraction is not built.
     - Loop ``dj_pp_ps`` 35.5 / 36.4 / 23.4 ps at tt / ss_hot / ff_cold, det_jitter met at every corner, with ``inj_offset_ps`` (47.7 / 51.2 / 14.9 ps) and ``model_dj_pp_ps`` (36.3 / 65.6 / 29.5 ps) beside it (CI run of commit cc5091a on a clean clone, 2026-12-23, schematic). Open: ``l1-matched-points`` (the injected period), ``l6-jitter-budget``.
   * - M3
     - The code search lasted 303 to 319 reference cycles and ended mid-segment, so the first injection landed up to 0.24 T off and cold lock passed 4 µs below 100 MHz.
     - breaks cold lock below 100 MHz, first injection
     - Coarse decisions on 4-cycle counts, fine bits 7 to 5 on 8-cycle counts, no trials only for K, the end at the interpolated crossing rounded toward fast, then the bang-bang walk of 8, 4, 2 and 1 LSB (``doc/logic.md``).
     - Logic bench cold lock at 75, 83, 91, 98 and 100 MHz on the line of each corner (15 cases, all pass). Model sweeps at every corner (``make model-sweep`` at commit a4cb13f, 2026-12-23, outside CI, page Model cold-lock sweeps): all 67 points a corner lock within 3.6 µs, with the first injection within T/8 (largest 0.117 T) and no carry.
   * - M4
     - A timed-out first window sent the sequencer back to the same deterministic search, so at ss_hot with a 91 or 98 MHz reference the IP never locked and never raised cal_fail.
     - breaks lock inside the reference range
     - Retries with the fine code moved toward fast by 8, 16 and 32 LSB, then a search at the neighbouring coarse code, then cal_fail with its cause in the new CAUSE register.
     - Logic bench cases first_window_retry, first_window_neighbour and first_window_never (all pass, the last with cal_fail and CAUSE 3). Model sweeps at ss_hot over 75 to 100 MHz (``make model-sweep`` at commit a4cb13f, 2026-12-23, outside CI, page Model cold-lock sweeps): every point locks, with no cal_fail.
   * - M5
     - One missing reference edge in lock: the window waits for the next reference edge, so clk_out holds one low phase of about 10.7 ns and no flag rises.
     - loses clock cycles silently
     - A window timeout on transistors through a poly-resistor ramp was built with its window bench, but in the closed loop it let the ring run free with injected held high at tt, and its restart window timed out with the split fine loads at ss_hot, so it is not landed (note "Injection window timeout on transistors").
     - Open: ``window-timeout``. The logic bench's reference_drop cases (1, 2 and 3 edges, every corner's line) pass with the architecture's 0.4 T timeout in the model, which the transistors do not have yet.
   * - M6
     - A coarse handover made in lock lost the window at every corner in the model, because the first crossing each way used the K learned at the home code.
     - breaks lock in service and the 40% pulse invariant
     - LEARN measures K at the nearer fine end, and for the way back with mixed trials (the code alternating every cycle between the trial code and a fixed code); trials search at the neighbour when a trial misses, and a handover in lock keeps 2^-F steps (note "Logic bench: K at the fine end").
     - Logic bench handover_both_ways passes on the tt and ff_cold lines (25 checks each); on the ss_hot line it is the listed miss handover_both_ways_ss_hot with 3 failed checks, because at the 100 MHz home code no trial can reach coarse 1 (CI run of commit cc5091a on a clean clone, 2026-12-23, schematic): ``aramdll:spec:logic_bench``, ``m6-k-at-fine-end``. The transistor run across a handover is built and made no crossing in lock: ``case-s5-handover-jitter``.
   * - M7
     - The model's injection delay came from a restart of a stopped ring, so its steady eighth-edge offset was 72, 200 and 45 ps and it could not predict det_jitter.
     - model fidelity
     - The injection delay is fitted from injections into the running ring at the model's lock code, repeated until that code holds; the model prints its own jitter (note "Model: injection delay taken from a restart").
     - The model bench prints ``model_dj_pp_ps``, and the loop bench prints it beside ``dj_pp_ps`` at every corner (row M2 above); ``model_error_pct`` 9.2 / 5.2 / 4.0% (row model_agreement; CI run of commit cc5091a on a clean clone, 2026-12-23, schematic).

Review of the drawn line and the logic before the flow
-----------------------------------------------------

The release with the drawn delay line in its own configuration was reviewed by reading the netlists, benches, logic, model and notes, with the model's relock run from both sides, the logic mapped to the kit's slow standard-cell library and placed in OpenROAD, and the loop waveforms read at every corner. The last column names the runs that show each case gone or the row in ``signoff/pending``. Loop runs are ``signoff sim`` runs of 2026-12-24 on the extracted line with the other blocks schematic (note "The loop on the extracted line"); logic and flow runs are named in their rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A wake counted the restart frame's decision, which carries the whole phase step with either sign, so the integrator took it for the first sign change and dropped to 2^-F steps; relock from four steps above with a late reference, or below with an early one, took 26 to 30 cycles in the model.
     - breaks relock in half its start cases
     - A wake skips the restart frame's decision with the one from the stopped ring. The loop bench runs the four start cases in the model at its own corner, prints each and runs the worst on transistors.
     - Model relock of the four cases at every corner, worst four steps above with a late reference; relock_cycles from the model's settling run 18, 16 and 17 at tt, ss_hot and ff_cold, with the transistor run counting eight rises a frame and correcting toward lock (clean-clone CI run of commit 5a8680b, two-run form, extracted line). The one run on transistors relocked in 17, 17 and 19 cycles (CI run of commit de66b0f).
   * - N2
     - The logic could not close at 100 MHz on sky130hd: the largest and smallest of the 15-entry fine history were found by a serial chain (86 stages from integrator.acc to lock), and the search's and LEARN's arithmetic ran in one cycle.
     - blocks flow_slack_slow
     - Lock detection compares every code of the window with the current one at once and counts its sign changes as a sum of masked bits. The search interpolates its crossing over 7 cycles. LEARN takes a trial's K, the home code and the carry jobs' operands from registers a cycle after their sums, its ramp and mirror codes are registers, and the integrator forms every next code from registers so that the decision only selects one. LEARN's remaining chains, from the home average into the first trial and from the falling-edge standby and watchdog synchronisers, are not split yet.
     - Quick check at ss_100C_1v60 (``make flow-quick``, 2026-12-24): worst slack from −21.3 / −23.3 ns (main at 8b8a62f) to −11.8 / −12.6 ns at 40 / 60% duty. Flow bench slack_slow_ns −9.27 (clean-clone CI run of commit 5a8680b, 2026-12-24). Open: ``aramdll:spec:flow_slack_slow``.
   * - N3
     - ring_clk had no clock in the plan, the reference's falling-edge flops were timed at 50% duty, and div_clk at 5 ns missed the fastest codes.
     - blocks the flow rows, risks the count crossing (R5)
     - The fastest code is (0, 8): the search, the integrator and the code outputs stay at or above it, and a manual code faster than it is refused. The flow constrains ring_clk from the period at (0, 8) on each corner's line and div_clk from eight times it, bounds the phase-to-snapshot crossing by half that period plus div8's delay measured by the flow bench at the corner, and times the reference at 40 and 60% duty.
     - Logic bench register_refusal (writes faster than (0, 8) refused from either register). Flow bench at both libraries and both duties: slack_fast_ns −0.70, all of it the ring-rate paths at the fastest period, which cannot meet half a ring period in the logic without moving the snapshots, so div8 must latch the phase and the count on transistors (clean-clone CI run of commit 5a8680b). Open: ``aramdll:spec:flow_slack_fast``, ``div8-margins``.
   * - N4
     - A smaller lock window written to LOCKCFG after as many decisions as the old window left lock unable to set.
     - lock flag wrong in service
     - The counts of decisions and injected frames saturate at the history depth and are compared with at least the window.
     - Logic bench lockcfg_track_smaller and lockcfg_track_larger (window 4 and 12 written in TRACK, lock lost by a 1.2% reference step): lock set again 15 and 19 cycles after it was lost; the smaller case fails on the logic of commit c84d0df (run of 2026-12-23, branch logic-18, model).
   * - N5
     - CI could not fit a 2-core machine: 223 to 273 core-minutes on 8 cores before the flow, the gate-level run and the extracted line were added.
     - a landing fails on a smaller machine
     - line_tuning sizes each open-ring run from the codes measured before it in the same ngspice process, the model bench's fit takes about 200 s a corner instead of 550 (the note "Model fit: ngspice time"), and the loop bench uses the specification's two-run form at every corner: the model's settling run of the worst start case and ten reference cycles after the wake on transistors (the note "Loop: the two-run form"). The flow places for wire length only.
     - Clean-clone CI run of commit 5a8680b (2026-12-24, 8 cores): 42 minutes of wall time and 243 core-minutes, against 65 minutes and 331 core-minutes for commit de66b0f. Open: ``ci-time``, ``flow-cpu-time``, ``loop-two-run-everywhere``.
   * - N6
     - The lock window of 8 decisions with 2 sign changes did not fit the limit cycle in lock, which lasts 10 to 14 frames on the transistor loop with the extracted line, so lock set up to 10 cycles after the code had settled.
     - relock at the limit
     - LOCKCFG resets to a window of 6 decisions with one sign change (0x16), which a window of a limit cycle up to 12 decisions always holds, with the span bound of 2 LSB kept.
     - relock_cycles 18, 16 and 17 (model settling run, CI run of commit 5a8680b) and 17, 17 and 19 on transistors in the one run (CI run of commit de66b0f), extracted line.
   * - N7
     - The locked figure bounded the own eighth edge's offset at the detector, which the detector balance sets, and so blocked the balance of L1.
     - det_jitter margin, blocks L1
     - locked needs lock held 16 frames, every window closed by the reference, and the own edge's spread over the locked frames and dj_pp_ps within the det_jitter limit; the mean offset is printed and not bounded. The detector copy then carries ref_b's load from the bbpd bench.
     - One run on transistors: own-edge spread 19.4, 20.0 and 17.0 ps with means of +46.2, +67.8 and +26.7 ps, dj_pp_ps 25.8, 44.5 and 20.0 ps, inj_offset_ps 3.2, 13.4 and -0.5 ps at tt, ss_hot and ff_cold (CI run of commit de66b0f on a clean clone, extracted line). Two-run form: the model's settling run holds lock with dj_pp_ps 32.1, 37.1 and 17.4 ps (CI run of commit 5a8680b). ±5 ps is open at ss_hot (``l1-matched-points``).
   * - N8
     - One missing reference edge in TRACK stalls the ring for a reference period with no lol, where the window does not time out.
     - loses clock cycles silently
     - A TRACK cycle that sees no div_clk edge or two sets lol at once. A drop that the window waits out stops the reference, the ring and div_clk together, so no clock of the logic sees it, and only the window's timeout can flag it.
     - Logic bench reference_drop_N at every corner's line pass with the 0.4 T timeout. reference_drop_1_no_timeout, _2_ and _3_ are listed misses (lol low, the note "A missing reference edge with a window that does not time out"). Open: ``window-timeout``, ``aramdll:spec:logic_bench``.

Faults found at the crossings of the ranges and in later runs
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - At ss and -40 °C a late own edge waited for gate, cut the injected high phase, and alternating frames held a false lock.
     - breaks det_jitter
     - Gate rises on the reference alone.
     - Open: ``aramdll:spec:lock_slow_cold``, ``aramdll:spec:det_jitter_slow_cold``.
   * - X2
     - At ss and -40 °C the ring buffer's slow output rise and input mismatch took clk_out to 43.9% in ten samples.
     - breaks duty_low
     - Low-Vt input nmos, output nmos 1.89 um.
     - duty_low_slow_cold 45.61% (CI run of commit 227727e).
   * - X3
     - At ss_hot x0 stays below the rail at coarse 0, and the first period after each injection is 55 ps short (61.7 ps after a manual start).
     - breaks det_jitter
     - None kept, three attempts recorded.
     - loop_manual. Open: ``aramdll:spec:det_jitter_manual_start``.
   * - X4
     - At ff and 105 °C clk_out ran 54.2% nominal at the lock code, which no duty row measured.
     - breaks duty_high
     - Low-Vt nmos in outbuf's first two stages, output nmos 36 um.
     - duty_high_fast_hot 54.17% (signoff sim of 2026-12-26).

Design review
=============

The plan of aramdll was reviewed before design work by reviewers who had only the specification and the plan. Each finding below names the case that fails, its severity, the fix taken into the design, and the test or run that covers it. Where the part is not built yet, the last column gives the key of its row in ``signoff/pending``. A second review of the revised plan found the cases S1 to S5, which were worked by reading and hand calculation.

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
     - Not built yet: ``sequencer``.
   * - R5
     - The count crossed as Gray count and phase on two synchronisers. A reference edge just after the phase wraps reads 8 counts low and flips a decision.
     - breaks cold lock intermittently
     - One snapshot of count and phase, captured on one flop bank and then synchronised. S2 below changes how the phase is captured.
     - Not built yet: ``sequencer``.
   * - R6
     - st_retime had no reset. A power-up state with element 0 past-turn stops the lattice, so the ring never runs and no code ever loads.
     - breaks the loop at power-up
     - Every st_retime flop presets to the legal code (8, 128) from reset while the ring is stopped. div8 resets to a known count.
     - ``make test-r6``, the transistor loop at tt started with element 0 past-turn by .ic, which must show the ring running within four reference cycles of the run request. The fault entry that removes the preset: ``fault-st-retime-preset``.
   * - R7
     - K estimated from 16-cycle counts is only 25% accurate, so a handover puts each eighth edge 78 ps off and loss of lock latches.
     - breaks det_jitter and lol in service
     - K learned in closed loop by trial handovers and relearned at each handover, whole-LSB steps and a paused one-sign counter after a handover.
     - Not built yet: ``sequencer``.
   * - R8
     - One to three missing reference edges give a 10% runt after a timeout, or lose injection for good with the watchdog quiet.
     - breaks the loop, wrong flags
     - A timeout is a lost reference: injection off until the ring is stopped and restarted on a reference edge. lol set and lock cleared at once by the watchdog.
     - Not built yet: ``window-timeout`` and ``sequencer``.
   * - R9
     - Standby entry cut the ring at an arbitrary point and gave a 28 to 36% pulse on clk_out.
     - short pulse on clk_out
     - run is retimed in div8, so the ring stops only after a whole pulse with osc low.
     - div8 retimes run (``bench/div8.sp``). The swept standby run: ``aramdll:spec:standby_codes``.
   * - R10
     - At ss_hot the 800 MHz point lies in coarse code 0, which the search never measures, so it raises cal_fail.
     - breaks cold lock at ss_hot
     - At an end code the search counts once more with fine at its far end, and raises cal_fail only if that misses too.
     - Not built yet: ``sequencer``.
   * - R11
     - The loop as first planned had 3,000 to 4,100 devices and would take 30 to 40 minutes a corner.
     - breaks lock rows by time-out
     - 16 elements, 62 gated flops, wide fine segments, at most 2,500 devices, and the two-run form where a corner would take over 25 minutes.
     - Timing of two reference cycles at tt and ff_cold in ``doc/notes/loop-cpu-time.md``.
   * - S1
     - Lock at 1.71 V, wake from standby at 1.89 V. The stored codes put the eighth edge 0.64 T early, past the 0.4 T timeout, so REF_LOST restarts with the same codes for ever.
     - breaks relock after a supply change
     - A restart that times out or misses its window while the reference is present goes to OPEN and SAR instead of retrying the stored codes. The logic bench gets a wake-up case with a 10% period error.
     - Not built yet: ``case-s1-stale-codes``.
   * - S2
     - The Johnson phase captured on div_clk, the counter's own output, is always the same, so the count moves in steps of 8 and SAR can settle 6% off.
     - breaks cold lock for some starting phases
     - The snapshot request is synchronised to the ring clock and q[3:0] is captured beside div8 on that ring edge. The Gray count is taken at the following div_clk edge. The logic bench sweeps the starting phase.
     - Not built yet: ``case-s2-count-phase``.
   * - S3
     - With a fine range of 1.34 coarse steps, K is about 190 LSB, so from fine code 128 neither neighbour code can settle and LEARN never ends.
     - breaks cold lock
     - K is first estimated from open-ring counts during SAR. LEARN skips a neighbour that is absent or out of fine range and refines K once the fine code enters that overlap.
     - Not built yet: ``case-s3-learn-range``.
   * - S4
     - If S, T and F may switch only while the whole line is empty, the window is one multiplexer delay, shorter than the flop and clock path at ss_hot.
     - short pulse on a coarse step
     - The window is wider than the plan assumed, because only the elements around the turn point change. A scan of coarse steps across the period found runts only on upward steps, and only outside 0.25 T to 0.75 T after the osc edge whose polarity follows the parity of the lower code (``doc/notes/ring-glitch-window.md``). Fine steps were clean at every position. st_retime loads on one fixed ring edge, so coarse steps of one parity fall outside the window. A per-parity load edge or a make-before-break bit driver is needed.
     - Still open: ``case-s4-switching-window``, and row min_pulse with the line_steps bench, ``aramdll:spec:min_pulse``.
   * - S5
     - A handover in lock returns to whole-LSB steps with steps in flight, so the eighth-edge error swings by 2.5 LSB, about 46 ps at ss_hot, and the loop bench never makes a handover.
     - breaks det_jitter in service
     - Keep 2^-F LSB steps after a handover made in lock and budget the error in K. Include a handover in both directions in dj_pp_ps at every corner.
     - Not built yet: ``case-s5-handover-jitter``.

# Timing of the logic on sky130hd

The logic does not close at the slow library yet, and the ring-rate flops do not close at either library at the fastest ring period. This note records the figures and what was changed.

## Quick check

The quick check maps the logic with yosys (read_slang, synth, abc to ss_100C_1v60), places it with OpenROAD, repairs the design and times it with the reference at 100 MHz and 50% duty and a 5% derate. It was run outside the flow on 2026-12-23 (branch logic-18).

| RTL | Cells | Worst slack of the reference domain | Worst endpoints |
|---|---|---|---|
| commit c84d0df | 12,854 | −46.5 ns | detector.lock (86 stages from integrator.acc), then the search's registers at −35 to −39 ns |
| commit 03b139e | 11,528 | −24.0 ns | k_up_end_valid, k_down_end_valid, extend_pending, k_up_valid, k_down_valid (LEARN) |

Two chains were cut. Lock detection compares every code of the window with the current one at once instead of running a serial minimum and maximum over the 15-entry history, and the search interpolates its crossing over 7 cycles, one add or compare a cycle, instead of 31 multiplies and a divide in one cycle. Neither changes a decision: the logic bench and tests/rtl gave the same results, and the search takes 5 to 9 cycles more at its end.

What remains is LEARN. Its trial codes, the pair and mirror arithmetic, the averaging and the K bookkeeping are combinational from the registers of the sequencer, and many of them start at flops on the falling reference edge (the standby and watchdog synchronisers and the injected sample), which leave 4 ns at 40% duty. The paths are 20 to 27 ns long. They must be split over several cycles, one operation a cycle, as the search's were; this was not done.

## Flow

The flow bench (`make flow`, flow/flow.py) ran the stock flow on 3 cores and timed the routed logic at each library with its own fastest ring period and div8 delay, at 40% and 60% reference duty (build/flow, 2026-12-23, branch logic-18, RTL of commit 2cdbd87, before the code floor and the frame check).

| Figure | Slow (ss_100C_1v60) | Fast (ff_n40C_1v95) |
|---|---|---|
| ring period at (0, 8) | 1.053 ns | 0.549 ns |
| div8 delay to q, measured | 0.252 to 0.467 ns | 0.149 to 0.259 ns |
| div8 delay to div_clk, measured | 0.354 ns | 0.226 ns |
| setup slack, 40% / 60% duty | −13.32 / −15.23 ns | −0.58 / −2.02 ns |
| hold slack | 0.215 ns | 0.094 ns |

Routing, antenna and design-rule violations were 0, and the derate 5%.

At the fast library the worst paths after LEARN's are the ring-rate ones. The request tag is taken on the rising ring edge and the phase bank on the falling one, so the tag's compare has half a ring period (−0.57 ns), and the phase tag reaches the snapshot bank's enable in half a period plus div8's delay (−0.39 ns). div8's q also arrives up to 0.467 ns after the rising edge at the slow corner, which leaves less than the flop's setup in half of a 1.053 ns period. The ring-rate flops must move into div8 on transistors, or the phase must be captured by a stage that div8 itself clocks. A version with the request synchroniser on the falling edge and a registered capture enable was tried: it shortens both paths, but it moves each snapshot by up to one ring period, and tb_sequence's check of the first K (50 to 72) then read 94, so it was not kept.

A second run with the RTL of commit 03b139e (build/flow2, 2026-12-24, 13,524 cells after the flow's synthesis) gave −14.51 and −15.29 ns at the slow library, −0.56 and −2.20 ns at the fast one, hold 0.333 and 0.158 ns, and no violation. It took 29.4 minutes and 68.4 core-minutes on 3 cores (user and system time), 14 minutes of it in detailed routing on 3 threads. Repairing only the worst 5% of endpoints did not shorten it.

## Gate level

The flow bench runs tests/rtl/tb_gate.sv on the routed netlist in Icarus with the flow's cell delays (SDF from OpenSTA, with the netlist's names made plain because Icarus's SDF reader cannot take escaped names). Icarus cannot annotate the interconnect delays of the flat netlist, so they are left out, and it does not run the cells' timing checks. In the second run, with the slow and the fast library's delays, the search's counts were within 0.51 and 0.79 of the ring period count at 497 reference phases, 50 ps apart, across a frame of the first trial code (24.8 ns), and with the typical delays the loop locked in 221 cycles with no assertion of the model. In the first run, on the logic of commit 2cdbd87, the typical lock run locked too, but the model saw a code loaded while it changed (S ffff, T 0002) and the coarse step (0, 84) to (1, 121) with a 460 ps pulse in a 1154 ps cycle, both in LEARN. Why the second netlist does not show it was not looked into.

The logic's power at typical, from the switching of 64 locked cycles of that run, is 15.6 mW (15.9 mW in the first run), ten times the plan's 1.5 mW. It was not checked further.

## Clean-clone CI run

In the clean-clone CI run of commit de66b0f (2026-12-24) the flow bench ran on 8 cores in 27.6 minutes of wall time and gave −16.85 ns at the slow library and −2.52 ns at the fast one (worst of both duties), no violation, and 16.0 mW of logic power at typical. The count sweeps at the slow and fast delays stayed within 0.79 of a period at every one of the 497 phases, but the typical lock run failed one assertion of the model, so the bench printed gate_failures = 1. LEARN's trial step from (0, 81) to (1, 121) at 1853.7 ns gave a 456 ps pulse in a 1151 ps cycle, just under the 40% invariant. The netlist routed on 3 cores in build/flow2 passed the same run, so the result depends on where the router puts LEARN's trial loads, and the cause is not found yet (pending rtl-gate-level).

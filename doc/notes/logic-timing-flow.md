# Timing of the logic on sky130hd

The logic does not close at the slow library yet, and the ring-rate flops do not close at either library at the fastest ring period. This note records the figures and what was changed.

## Quick check

`make flow-quick` (`flow/quick_check.py`) maps the logic with yosys (read_slang, synth, abc to ss_100C_1v60), places it with OpenROAD, buffers it with repair_design and times it with the flow's SDC and a 5% derate. It repairs no timing, so its slack is a few nanoseconds worse than the routed flow's. The runs below were made on 2026-12-24 on branch logic-19.

| RTL | Cells | Flops | Worst slack, 40% / 60% duty | Worst endpoints |
|---|---|---|---|---|
| commit 8b8a62f | 11,329 | 1,183 | −21.32 / −23.32 ns | k_up_end_valid, k_down_end_valid, extend_pending, k_up_valid from stby_s, then extend_num from near_up (−16.8 ns) and the code outputs f from fine_home (−12.7 ns) |
| commit 22ed684 | 11,965 | 1,287 | −11.86 / −13.86 ns | ramp_home_q, mix_proxy, mix_rising, k_down_back and learn from lost_sync.q (the falling-edge watchdog synchroniser), then the integrator from trial_total (−10.4 ns) |
| commit 9243644 | 11,957 | 1,287 | −11.79 / −12.59 ns | mix_proxy, mix_count, the ramp registers and the integrator from trial_total (the first trial's start in the cycle after the home average), then learn from stby_s (−10.6 ns) |

An earlier check on branch logic-18 had cut the lock span and the search's crossing (−46.5 to −24.0 ns). On this branch the rest was split without changing a decision. Every change was checked against the logic bench and tests/rtl of commit 8b8a62f: every case log of the logic bench is identical apart from its paths, and tests/rtl passes.

- The integrator forms its candidate targets (a step up, a step down and the take-back of a walk) from registers and lets the decision and the detector only select among them. The steps in flight are kept as a registered sum, and a walk lands on the middle of a code in one add.
- LEARN takes a trial's K, its pair and its validity in the cycle after the trial ends, from a registered copy of the average's total. The home code is placed the same way, and the cycle after its average reads it through bypass copies, so the first trial still starts in that cycle.
- The carry jobs latch their operands one cycle before the serial multiply starts, so each job takes 34 cycles.
- The second trial's start code, proxy and validity are prepared a cycle ahead. Their inputs stand still for at least a cycle before the trial starts.
- The mixed trial's ramp codes and the mirrored code are registered with every change of the proxy or the ramp count, so the code outputs come from registers through a few multiplexers.
- Lock detection counts the sign changes within LOCKCFG's window as a sum of masked bits, where a chain of 15 conditional adds was the routed flow's worst path.

What remains are paths from the falling-edge synchronisers of standby and the watchdog (stby_s, missing_s, timeout_s). They enter the sequencer through state_next and the decision, and from there the integrator's select, the average and the trial's end, which leave 6 ns at 40% duty and 4 ns at 60%. Moving the second stage of these synchronisers to the rising edge would delay standby and a lost reference by half a cycle and change the decisions that tb_sequence and the logic bench check, so it was not done. The integrator's load in the first trial cycle after the home average (trial_total to the fine code through near_pair) is about 20 ns deep as well.

## Flow

The flow bench (`signoff sim signoff/aramdll.toml flow`, flow/flow.py) runs the stock flow and times the routed logic at each library with its own fastest ring period and div8 delay, at 40% and 60% reference duty. NUM_CORES sets its workers.

| Figure | Clean-clone CI run, commit de66b0f, 8 cores | Branch logic-19, commit 22ed684, 3 cores | RTL of 22ed684, flow settings of commit ccfec6d, 3 cores |
|---|---|---|---|
| cells after synthesis | 13,585 | 14,841 (1,287 flops, 1,365 half adders) | 14,841 |
| setup slack at ss_100C_1v60, 40% / 60% duty | −16.85 ns (worst of both) | −9.56 / −9.56 ns | −9.80 / −9.80 ns |
| setup slack at ff_n40C_1v95, 40% / 60% duty | −2.52 ns (worst of both) | −0.68 / −0.68 ns | −0.70 / −0.70 ns |
| hold slack, slow / fast | | 0.498 / 0.104 ns | 0.328 / 0.092 ns |
| routing, antenna, design-rule violations | 0, 0, 0 | 0, 0, 72 | 0, 0, 0 |
| logic power at typical | 16.0 mW | 15.5 mW | 16.0 mW |
| stock flow, wall time and core-minutes | 27.6 min, 86 | 24.6 min, 58.7 | 24.0 min, 55.0 |

The run of branch logic-19 was made on 2026-12-24 with the flow settings of commit 437e397: 30% utilisation, a placement density of 0.45 and no timing-driven placement. Global placement then took 56 s of CPU against 1,093 s, and the whole stock flow 3,321 s of user and 199 s of system time, 2,235 s of it in detailed routing, which began with 8,000 violations and cleared them in six iterations. The routed wires left 64 pins up to 6% over their slew limit and 8 over their load limit, so the violations figure failed. The worst path at the slow library is lock_detect's count of sign changes within LOCKCFG's window, a chain of 15 conditional adds from lock_window to lock (21.7 ns), which the quick check, without timing repair, had ranked below the synchroniser paths. At the fast library only the ring-rate paths are left.

The second run, on 2026-12-24 with the flow settings of commit ccfec6d, repairs slew and load with a 20% margin and reserves 40% of every routing layer in global routing against the platform's 20% (flow/fastroute.tcl). Detailed routing then began with 5,700 violations and took 1,724 s of CPU against 2,235 s, and no design-rule violation was left. Its worst path at the slow library is the same sign-change count, which commit 9243644 replaced by a sum of masked bits after the run, so the next worst paths there are end_proxy_q and the paths from the falling-edge synchronisers (−7.6 ns and less). The flow has not been run on that commit. Both runs are still more than twice the aim of 25 core-minutes, and detailed routing is two thirds of it.

## Ring-rate paths

At the fast library the ring-rate paths miss at the fastest ring period (0.549 ns at ff_n40C_1v95, 1.053 ns at ss_100C_1v60). The request tag is taken on the rising ring edge and the phase bank on the falling one, so the tag's compare into the phase bank's enable has half a ring period (0.274 ns at the fast library, −0.57 ns in the clean-clone CI run of commit de66b0f and −0.56 ns on this branch), and the phase tag reaches the snapshot bank's enable in half a period plus div8's delay to div_clk (0.148 ns at the least at ff_cold, −0.39 ns in that run and −0.70 ns on this branch). div8's q arrives up to 0.467 ns after the rising edge at ss_hot, which leaves less than the flop's setup in half of a 1.053 ns period.

A falling-edge request synchroniser with a registered capture enable was tried on branch logic-18. It shortens both paths, but it moves each snapshot by up to one ring period, and tb_sequence's check of the first K (50 to 72) then read 94, so it was not kept. A rising-edge copy of the phase tag, which was not tried, would still leave the enable's own half period to the falling-edge bank, and the tag's path to div_clk stays half a period plus div8's delay, so neither path can close in the logic while the snapshot keeps its place. div8 would have to provide the capture on transistors:

| From div8 | Timing it must meet |
|---|---|
| a 4-bit phase latched on the first falling ring edge after the request tag (2 bits, retimed into the ring domain by two ring-clock stages) changes, with the captured tag | tag compare and latch enable within half a ring period, 0.274 ns at ff_cold and 0.527 ns at ss_hot at (0, 8) |
| the 8-bit Gray count of div_clk edges latched with that phase on the next div_clk rise, with the tag passed on | phase flag to the count bank's enable within half a period plus the q-to-div_clk delay, 0.148 ns at ff_cold |

The logic would then read the bank and the tag through its two ref_clk flops as it does now. This is not built (pending div8-margins).

## Gate level

The flow bench runs tests/rtl/tb_gate.sv on the routed netlist in Icarus with the flow's cell delays (SDF from OpenSTA, with the netlist's names made plain because Icarus's SDF reader cannot take escaped names). Icarus cannot annotate the interconnect delays of the flat netlist, so they are left out, and it does not run the cells' timing checks.

In the clean-clone CI run of commit de66b0f the count sweeps at the slow and fast delays stayed within 0.79 of a period at every one of the 497 reference phases, 50 ps apart across a frame of the first trial code (24.8 ns), but the typical lock run failed one assertion of the model: LEARN's trial step from (0, 81) to (1, 121) at 1853.7 ns gave a 456 ps pulse in a 1151 ps cycle. The likely cause and its fix are in the note "A mixed trial's code outputs settled after st_retime's load". In the run of branch logic-19 (commit 22ed684) the typical lock run locked 318 cycles after the start at (1, 61) with no assertion, and the sweep at the fast delays stayed within 0.79 of a period at all 497 phases. That run was stopped before the sweep at the slow delays ended.

In the second run, on the same RTL with the flow settings of commit ccfec6d, the typical lock run again locked 318 cycles after the start with no assertion, and the sweep at the fast delays stayed within 0.79 of a period, but the sweep at the slow delays was 3.75 periods off at the phase 0.90 ns, so the bench printed gate_failures = 1. At the slow library the ring-rate paths miss by 2.6 ns into the snapshot bank (snap_gray) and by 2.1 ns into the falling-edge phase bank in both runs of this branch, as in the CI run of de66b0f (−1.67 and −2.05 ns), where the sweep passed. Whether a count goes wrong therefore depends on where the router puts those paths, and it will not be settled until the ring-rate capture moves into div8.

The logic's power at typical, from the switching of 64 locked cycles of the lock run, was 15.5 mW in that run (OpenSTA on the run's own netlist, parasitics and switching, with the flow's power script) and 16.0 mW in the second, against 16.0 mW before and the plan's 1.5 mW. In the first run 5.9 mW of it is the flops' own power and 7.2 mW the clock tree, because all 1,287 flops are clocked every reference cycle, and only 2.4 mW is combinational. The search's 507 register bits and much of the top's 530, mostly LEARN's, stand still in TRACK, so gating their clock is the step left. It was not built.

# aramdll logic

The logic of aramdll is synthesisable SystemVerilog in `rtl/`, with `aramdll_logic` as its top. Most of it runs on the rising edge of the buffered reference (`ref_clk`): the sequencer, the code search, the bang-bang integrator, lock detection, the registers and the S/T encoder. The ring edge counter and the missing-reference watchdog run on the divided ring clock (`div_clk`), and the Johnson phase of the counter is captured on the ring clock (`ring_clk`). The logic starts the ring open, finds a coarse and fine code by successive approximation, learns the coarse step in fine LSBs, and then tracks the reference with the integrator, handing over to the next coarse code when the fine code passes an end.

| File | Contents |
|---|---|
| `aramdll_logic.sv` | top, sequencer, LEARN and handover |
| `sar_search.sv` | successive-approximation search and the first estimate of K |
| `edge_counter.sv` | Gray count of `div_clk` edges and the count snapshot |
| `watchdog.sv` | missing-reference and window-timeout watchdog |
| `bb_integrator.sv` | bang-bang integrator of the fine code |
| `lock_detect.sv` | lock and loss-of-lock rules |
| `registers.sv` | register block |
| `st_encode.sv` | S, T and fine thermometer encoder |
| `synchronizer.sv` | two-flop synchroniser |

## Ports

The port order is fixed, because the loop deck maps the d_cosim vectors by position (inputs in order, then outputs in order, each vector top bit first). No port is wider than 32 bits.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| ref_clk | in | 1 | | buffered reference |
| rst_n | in | 1 | async | reset, active low, release synchronised to ref_clk |
| stby | in | 1 | async | standby, synchronised to ref_clk |
| reg_we | in | 1 | ref | register write enable |
| reg_addr | in | 4 | ref | register address |
| reg_wdata | in | 8 | ref | register write data |
| early | in | 1 | ref | bbpd decision, high when the ring is too fast |
| injected | in | 1 | | inj_mux flag, high once the reference closed the window |
| ring_clk | in | 1 | | ring clock, used only to capture q |
| div_clk | in | 1 | | ring clock divided by 8 |
| q | in | 4 | | div8 Johnson phase |
| reg_rdata | out | 8 | ref | read data of reg_addr, combinational |
| core_rst_n | out | 1 | ref | reset of div8 and st_retime |
| run_req | out | 1 | ref, falling edge | ring run request |
| inj_en | out | 1 | ref, and watchdog | injection enable |
| req | out | 1 | ref | code load request to st_retime |
| s, t | out | 16 each | ref | S and T bits of the 16 lattice elements |
| f | out | 30 | ref | fine thermometer, f[14:0] units, f[29:15] segments of 16 |
| lock | out | 1 | ref, and watchdog | lock |
| lol | out | 1 | ref, and watchdog | loss of lock, sticky |
| cal_fail | out | 1 | ref | calibration failed |
| coarse | out | 4 | ref | coarse code in use |
| fine | out | 8 | ref | fine code in use |

For coarse code c, elements below c pass (S, T = 0, 1), element c turns (1, 0), element c + 1 is past-turn (1, 1) and the rest turn.

## Registers

Registers are 8 bits wide behind a 4-bit address. A write is taken on the rising edge of ref_clk with reg_we high. A write that is out of range, that would make the stored code faster than (0, 8), that sets a reserved bit, or that goes to STATUS, CAUSE or an unused address is refused: it changes nothing but STATUS.refused, which the next accepted write clears. Because the two halves of the stored code are written one at a time, write FINE first when you move the stored code to coarse 0.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CTRL | rw | 0x10 | bit 0 run, bit 1 manual, bit 2 hold, bits 4:3 F, bit 5 clear_lol (write 1, reads 0), bits 7:6 reserved (must be 0) |
| 1 | STATUS | r | 0x00 | bit 0 lock, bit 1 lol, bit 2 cal_fail, bit 3 ref_lost, bit 4 refused, bits 7:5 state |
| 2 | COARSE | rw | 8 | read: coarse code in use; write: stored coarse code, 0 to 14, and 0 only while the stored fine code is 8 or more |
| 3 | FINE | rw | 128 | read: fine code in use; write: stored fine code, 0 to 255, and 8 or more while the stored coarse code is 0 |
| 4 | K | rw | 190 | read: upward K in use; write: stored K for both directions, 16 to 240 |
| 5 | LOCKCFG | rw | 0x16 | bits 3:0 lock window in decisions, 4 to 15; bits 7:4 least sign changes, 1 to 8 |
| 6 | CAUSE | r | 0x00 | bits 1:0 cause of STATUS.cal_fail: 0 none, 1 ring too slow at the fastest code, 2 ring too fast at the slowest code, 3 no window closed by the reference after every retry; bits 7:2 read 0 |
| 7 to 15 | | | 0 | unused |

The stored codes (COARSE, FINE and K as written) take effect only at a start from OPEN with CTRL.manual set. They never move the codes of a running loop, and a read returns the codes in use. Note that a write to CTRL with run clear sends the logic back to OPEN from any state.

## States

| Code | State | Ring | What the logic does | Leaves for |
|---|---|---|---|---|
| 0 | OPEN | stopped, core reset | holds core_rst_n low | SAR, or INJECT with CTRL.manual, once run is set |
| 1 | SAR | open (inj_en low) | searches the coarse and fine code, or the fine code alone after a failed handover, a failed first window or a LEARN trial that missed | INJECT when done, OPEN with cal_fail |
| 2 | INJECT | stopped, then restarted on a reference edge | arms the window, raises run_req | LEARN after a search, TRACK otherwise |
| 3 | LEARN | injected | averages the home code, measures K at the nearer fine end and for the way back with mixed trials, then tries the other neighbour | TRACK, SAR or REF_LOST after a trial that timed out |
| 4 | TRACK | injected | integrates the detector, hands over past an end | STANDBY, REF_LOST, OPEN, SAR after a handover that timed out |
| 5 | STANDBY | stopped | keeps every code, arms the window | INJECT when stby falls |
| 6 | REF_LOST | stopped | waits for 8 cycles of reference | INJECT |

## Cold start

After reset the logic waits in OPEN with core_rst_n low, so div8 and st_retime hold their reset state (the legal code (8, 128)) and the ring is stopped. When you set CTRL.run, the logic releases core_rst_n and starts the search with the ring running open.

The search first makes 4 coarse decisions with the fine code at 16. Each loads the trial code, waits 2 cycles and counts ring periods over 4 reference cycles, and the trial is kept when the count reaches 33 (32 is eight times the reference, and the extra count keeps a near decision on the slow side, where the fine range of the code below still reaches the target). It then makes 3 fine decisions on bits 7 to 5, each counting over 8 reference cycles against 64. A trial code changes only while req is low: req falls when the last snapshot of a count is requested, at least 3 cycles before the change, and rises with it, so st_retime never loads half of a code. A step to a slower coarse code with a higher fine code is made through fine 0, because the period could otherwise grow so much at once that a pulse falls under 40% of the period.

The count snapshot can take 4 or more reference cycles to come back on a slow code. When the first answer of a count is not back by the time the second snapshot is due, the count window is doubled once, and the count is scaled to the window before it is judged.

The fine decisions leave a segment of 32 codes, with the counts at both of its ends (the lower end of the first segment is the coarse count at fine 16, scaled to 8 cycles). The search interpolates the crossing of 64 between those two counts in sixteenths of the segment and ends there, rounded toward fast. The interpolation runs over 7 reference cycles before the last fine decision, one add or compare a cycle: 5 cycles find the step bit by bit, one multiplies it by the segment width and one adds it to the segment's end. Each count is exact to one ring period, and one count is T/8 at the eighth edge, so the first own edge after the restart lands within T/8 of the reference edge. The window takes an own edge that comes late by that much, because it opens at the ring's falling edge before the reference edge. The open ring loads the end code for 3 cycles before the search hands over, because st_retime keeps the last loaded code through the stop.

At an end code the search counts once more with the fine code at its far end: coarse 0 at fine 8, the fastest code allowed, and coarse 14 at fine 255. It raises cal_fail only if that count misses too, and then parks in OPEN with core_rst_n low until you clear and set CTRL.run again. CAUSE tells the two failures apart. If no fine trial was fast, no trial was slow, or the end code falls within 16 of a fine end, the search moves one coarse code that way and repeats the fine decisions, at most twice and never back the way it came. When a repeat finds the crossing past the fine range of the new code, the search ends at the code that it found before the repeat.

The search makes no trial only for K. The first estimate of K, the coarse step in fine LSBs, comes from the counts at (c, 16), (c + 1, 16) and (c, 128) that the search makes anyway, and works in period terms because a count is the reciprocal of the period:

K = 112 × (n(c, 16) − n(c + 1, 16)) × n(c, 128) / ((n(c, 16) − n(c, 128)) × n(c + 1, 16))

At coarse 0 the base count is taken at fine 8, so the span is 120 and 8 is subtracted. The coarse counts are over 4 cycles, so the estimate is good to about 10%. An estimate outside 16 to 240 is dropped. The same estimate serves both directions until LEARN measures them.

The logic then stops the ring, arms the window (inj_en high) and raises run_req, and the ring restarts on the next reference edge with the divider at count 0. After a search the integrator walks in steps of 8, 4, 2 and 1 LSB, halving the step at each sign change and taking back the steps still in flight. The sign change with 1 LSB steps counts as settled. The logic then averages the fine code over the next 8 decisions of 2^-F steps, and that average, kept to an eighth of an LSB, is the home code. Every trial of LEARN ends the same way, because a settled code alone can be off by one LSB.

K is wanted at the fine end where a handover happens, a period that the locked loop never runs at. LEARN reaches it with mixed trials. The requested code alternates every reference cycle between the trial code and a fixed code, so every frame holds four periods of each, and the walk settles where the two periods add up to twice the home period. With the fixed code on the home code, mirrored about the home fine code, the trial code settles where it matches the home code at the mirror point. A mixed trial ramps in over 4 cycles with both codes on the home code, moving apart from the home code a quarter of the way each cycle, before the neighbour code takes its place, and ramps out the same way. No frame then strays from the home period by more than a quarter of the pair's width. The pair is kept within 64 home LSBs either side of the home code, because with a wider pair the low phase before a load can fall under 40% of its cycle. Decisions during a ramp do not count.

LEARN works toward the nearer fine end that has a coarse code beyond it (the upper end from coarse 0, the lower end from coarse 14). Take the lower end of coarse c as the example. LEARN runs up to three trials, each only when its start code lies in the fine range:

| Trial | Code walked | Fixed code | K learned |
|---|---|---|---|
| near end | coarse c − 1 from fine p + K | coarse c at 2 × home − p, with p = max(0, home − 64) | where c − 1 matches (c, p), carried to fine 0 |
| neighbour's end | coarse c from its guess | coarse c − 1 at fine 255 | for the way back up, from (c − 1, 255) |
| neighbour's end, plain, when the mixed one cannot start | coarse c − 1 from fine (home + K) | none | a second pair at the home code, from which the way back is found |
| far | coarse c + 1 from fine (home − K) | none | at the home code, for the way up |

When p is above 0, the near end's K is carried to fine 0 on the straight line through the near trial's pair and the second pair. After a plain second trial, the same line gives the code of c where (c − 1, 255) lands, and so the way back's K. Each takes its operands in one cycle and then runs a serial multiply and division of 33 cycles in eighths of an LSB, while the far trial or the first decisions of TRACK go on, and is dropped at a handover. The guess for the mixed second trial comes from the first, and a guess up to 16 codes outside the pair's limit is clamped into it. A trial that reaches a fine end or does not finish within 63 decisions is dropped, and so is a second trial whose home code walks more than 72 LSB from the home code, and that K keeps its estimate. The upper end works the same way with the directions swapped. During a mixed trial the coarse and fine outputs, and the COARSE and FINE registers, alternate with the requested code. The ramp codes and the mirrored code are held in registers that are loaded with every change of the ramp, so the code outputs come from registers through a few multiplexers and settle long before st_retime loads them at count 4.

A trial whose window times out is not a loss of lock, and lol stays low. The first time a far trial times out, the logic searches the fine code at the neighbour code with the ring open (3 fine decisions, coarse kept), restarts there and settles before it takes K. If that restart times out too, or a mixed trial times out, the logic drops the trial, restores the home code, lets the open ring run for 3 cycles so that st_retime loads it, stops the ring, and restarts through REF_LOST before it goes on with the next trial.

A first window after a search that times out never leads to the same search again. The logic keeps the coarse code and restarts through REF_LOST with the fine code of the search moved toward fast by 8, then 16, then 32 LSB. If the window still times out, it searches the fine code at the neighbouring coarse code (below for a fine code under 128, above otherwise) and restarts there. If that window times out as well, the logic raises cal_fail with CAUSE 3 and parks in OPEN. These restarts do not set lol, because the loop has not locked yet.

With CTRL.manual set, the logic skips the search and LEARN and starts from the stored COARSE, FINE and K with whole-LSB steps. It first runs the ring open for 3 reference cycles with the stored codes requested, because st_retime loads only on a running ring, then stops the ring, raises inj_en and restarts it on a reference edge as in INJECT. The watchdog is armed only after the open run.

A search takes about 120 reference cycles (4 coarse trials of about 13 cycles and 3 fine trials of about 17), about 140 at an end code, and about 47 more for a repeat. In `tb_sar` (straight lines, snapshots answered after 3 cycles) the searches took 120 to 141 cycles without a repeat (run of 2026-12-23, branch logic-18). LEARN takes about 25 cycles for the home code, about 35 for each mixed trial and about 27 for the far trial. In the logic bench around the real-number model, with the line and the block delays of each corner, lock was set within 1.94 to 3.57 µs of reset release at every corner and every reference rate of 75, 83, 91, 98 and 100 MHz (logic bench run of 2026-12-23, model). The slowest was at 75 MHz at ff_cold, where all three trials of LEARN ran, 125 cycles in all.

## Tracking and lock

After a wake, a manual start or a handover outside lock, the integrator makes whole-LSB steps until the first sign change, which takes back the steps still in flight and lands in the middle of that code. After a search and in the trials of LEARN it walks in steps of 8, 4, 2 and 1 LSB first, and the sign change with 1 LSB steps does the same. From then on it steps 2^-F LSB a decision (F from CTRL, 2 by default). The decision taken by the detector at reference edge n is used at edge n + 1 and loads at count 4 of that frame, so it acts half at n + 2 and whole at n + 3.

No decision counts until a frame closed by the reference has run whole at the loaded code. After a start with a new code, the decisions at the first two edges after the ring starts are skipped, because the code loads only at count 4 of the first frame. After a wake the codes are already in st_retime, but the restart frame runs from the restarting edge to the first edge after the standby, so its decision carries the whole phase drift of the standby and is skipped with the one from the stopped ring. After a handover the two decisions in flight are skipped. A decision also counts only when the injected flag was high at the falling reference edge before it.

Lock is set after LOCKCFG's window of decisions (6 by default) in which every window was closed by the reference, the sign changed at least LOCKCFG's least number of times (1 by default), and the fine code spanned at most 2 LSB. The default is sized from the limit cycle that the 2^-F steps make in lock, 10 to 14 decisions on the transistor loop with the extracted line, with two sign changes each, so a window of 6 decisions holds a sign change over most of the cycle and lock sets within one limit cycle of the code settling. The span is checked by comparing every code of the window with the current one at once, not by a chain of compares. The counts of decisions and of injected frames saturate at the history depth of 15 and are compared with at least the window, so a LOCKCFG write takes effect within one window whatever the counts held. In the logic bench a write of window 4 or 12 in TRACK, followed by a reference step of 1.2% that cost lock, set lock again 15 and 19 cycles after it was lost (cases lockcfg_track_smaller and lockcfg_track_larger, run of 2026-12-23, branch logic-18, model). Lock is cleared and lol is set by 16 decisions of one sign, or by a decision that would pass an end of the fine range with no coarse code beyond it (both codes at an end). The watchdog also sets lol and clears lock, as described below. lol stays set until reset or a write of CTRL with clear_lol.

When the integrator passes an end of the fine range, the coarse code moves one step that way and the fine code jumps by that direction's K. A handover made in lock keeps the 2^-F steps, because whole-LSB steps would move the code faster than the tracking bandwidth allows (more than 5 LSB in 8 decisions). A handover outside lock returns to whole-LSB steps. In both cases the decision before the jump is forgotten, the one-sign counter waits for the next sign change, and K is relearned from the fine code at that sign change.

Each coarse step has two values of K, one for the way up from the lower code and one for the way down from the upper code. They differ because a handover happens at a fine end and the fine LSB of the two codes differs, so the same step measured at the top of the lower code and at the bottom of the upper code gives different counts of LSBs (179 and 166 for the step from coarse 0 to 1 of the tt line in the logic bench). The logic holds both values for the two steps around the code in use and for the last step it left behind, so a return to a code finds its K again. After LEARN the step toward the nearer end takes the near end's K for the crossing and the neighbour's end K for the way back, and the far step takes its one measured or estimated value for both. The relearned K replaces only the value of the direction just crossed, which the next crossing the same way uses. A step that the logic has not visited takes the K of the step just crossed in the same direction as its guess.

A crossing lands within about one LSB when both trials of the near end ran: in the logic bench run of 2026-12-23 (model) the tt line landed on 166 and 180 where 165.8 and 179.2 continue the line, and the ff_cold line on 119 and 144 against 120.4 and 144.4. The far step's K still comes from the home code, so a first crossing toward the far end lands off by about r − 1 LSB for each fine code between the home code and that end, where r is the ratio of the LSBs of the two codes. A neighbour that cannot match even the mirror of the home code is never measured: at 100 MHz on the ss_hot line the loop runs near 1230 ps at (0, 68), and coarse 1 starts at 1522.3 ps, so the crossing up uses the search's estimate and lands 17 LSB off.

If the window times out within the handover (before its first sign change), the jump missed by more than the window. The logic then searches the fine code at the new coarse code with the ring open, restarts as in INJECT and relearns K at the first sign change. lol is set, because injection was lost.

In TRACK every frame is closed by a reference edge, so each reference cycle must see exactly one div_clk edge. A div_clk edge count in Gray code crosses into the reference domain through two flops, and a cycle that sees none (a stopped ring) or two (a ring running past eight cycles in a reference cycle) sets lol at once. A reference edge that is missing while the window waits for it cannot be seen this way, because the reference, the ring and div_clk then stop together (note "A missing reference edge with a window that does not time out"); the window's timeout flags that case.

CTRL.hold freezes the integrator and lock detection.

## Code limit

The fastest code that the logic sends to st_retime is (0, 8). The search counts its end code at coarse 0 with fine 8, the integrator holds the fine code at 8 or more at coarse 0, the code outputs are raised to fine 8 at coarse 0 whatever a step aims at, and a manual code faster than (0, 8) is refused. The ring's fastest period is then that of (0, 8) at each corner: 548.6 ps on the ff_cold line and 1053.3 ps on the ss_hot line of the logic bench (schematic). The flow constrains ring_clk from that period and div_clk from eight times it at each library corner. The floor is kept low because 800 MHz lies at coarse 0 on the extracted ss_hot line.

## Standby and wake

When stby rises, the decision at the next rising edge still counts, because stby is not yet synchronised. From the edge after it the logic counts no decision, clears lock and enters STANDBY. The codes that standby keeps are therefore those after that one decision, and they are the codes in st_retime. run_req falls on the falling reference edge, and div8 stops the ring with osc low. The last clk_out pulses before the stop can be shorter than half a period, because an edge already in the line can raise div8's run once more after it has fallen. Every code is kept in the logic and in st_retime. Two cycles later the logic raises inj_en, so the window is armed while the ring waits.

When stby falls, the logic enters INJECT and raises run_req on the following falling edge, and the ring starts on the next rising reference edge. stby passes a two-flop synchroniser whose second flop takes the falling edge. The wake restarts with whole-LSB steps, and lock must be earned again. In `tb_sequence` (ring stub, detector dithering two high and two low) run_req rose 2 edges and lock was set 13 edges after stby fell.

A standby during the search goes back to OPEN and a new search on wake, because the codes are not final.

## Lost reference

The watchdog runs on div_clk while the ring is injected (INJECT, LEARN and TRACK). It declares the reference lost when no reference edge is seen for 4 div_clk cycles, or when the injected flag is low at the falling edge of div_clk, which means that a window timed out. It then forces inj_en low, clears lock and sets lol at once, without waiting for ref_clk. The ring runs on free. In LEARN the watchdog does not set lol, because a trial that times out is not a loss of lock (see Cold start).

When the reference is back, the logic enters REF_LOST, stops the ring, waits for 8 reference cycles and restarts as after standby. A restart with kept or stored codes that times out or misses its window while the reference is present (from INJECT until lock is set again) is taken as stale codes. The logic then goes back to OPEN and runs the search, even with CTRL.manual set. A restart after a search goes through the retries described under Cold start instead.

During the search the watchdog is not armed, because an open ring runs at any rate.

The watchdog needs div_clk. If the ring stalls, for example with the reference stuck high and a window that waits for it, no div_clk edge comes and the watchdog cannot act. The window must therefore time out whatever the reference does, and it must not open while the reference is already high, so that the ring's own edge passes and injected stays low. The model follows both rules. The transistor inj_mux has no timeout yet, and neither div8 nor inj_mux keeps the window shut with the reference high.

## Count snapshot

The ring edge count crosses into the reference domain as one snapshot. A request from the reference domain carries a 2-bit Gray tag through two flops on ring_clk. On the next falling ring edge q[3:0] is captured, half a period after div8 moved it. On the next rising div_clk edge the 8-bit Gray count of div_clk edges is captured beside that phase. The tag then returns through two flops on ref_clk, and the reference domain reads the bank, which no longer changes. The count is 8 × count + Johnson phase, so a count is exact to one ring period at any start phase. A request that is not answered within the search's limits counts as zero, which reads as a ring that is too slow.

The decode assumes that div_clk rises as div8 enters count 0 (div_clk = not q3, as in the transistor div8), with count 0 as q = 0000, count 4 as 1111 and count 7 as 1000. A div8 whose div_clk rises at another count makes some counts 8 wrong.

## Timing that the analog blocks rely on

| Signal | Changes on | Note |
|---|---|---|
| run_req | falling edge of ref_clk | so a restart waits for the next rising edge with the window armed |
| inj_en | rising edge of ref_clk | at least one cycle before run_req rises, and forced low at once by the watchdog |
| s, t, f, req | rising edge of ref_clk | in injected operation the code changes at count 0, four ring periods before the load at count 4 |
| q capture | falling edge of ring_clk | q must settle within half a ring period, which at the fastest code (0, 8) leaves too little after div8's measured delay at both libraries (note "Timing of the logic on sky130hd") |
| div_clk snapshot | rising edge of div_clk | the capture flag, set on the falling ring edge, must reach it before the next div_clk edge |

## Tests

`make test-rtl` runs the Icarus benches in `tests/rtl/`, the d_cosim smoke deck and synthesis.

| Target | Bench | What it checks |
|---|---|---|
| rtl-integrator | `tb_integrator.sv` | lock from +4 and −4 LSB, target fraction swept, F from 0 to 3, against `known_misses.txt`, and the lock rules |
| rtl-reset | `tb_reset.sv` | no unknown output after reset across a run with every input driven; prints `unknown_outputs = N` |
| rtl-registers | `tb_registers.sv` | reset values (CAUSE 0 among them), writes in range read back, every refused write changes nothing but STATUS.refused, and every write to the read-only CAUSE is refused |
| rtl-count | `tb_count.sv` | counts over 16 reference cycles within one period at 16 start phases and six ring periods, Gray wrap included |
| rtl-search | `tb_sar.sv` | search end codes with the first own edge within T/8, the cycles taken, both end codes, late snapshot answers, a fine-only search, both calibration failures with their cause and the K estimate |
| rtl-sequence | `tb_sequence.sv` | every state with a ring stub, standby and wake, lost reference, stale codes, calibration failure, cold start through LEARN with its mixed trial, a handover outside and in lock, and a handover that times out |
| rtl-cosim | `tests/cases/cosim/smoke.sp` | the logic inside ngspice through d_cosim, with a manual start and a walk |
| rtl-synth | yosys `read_slang` | synthesis of aramdll_logic with no latch |

## Flow and gate level

`make flow` runs `flow/flow.py`, which is also the command bench `flow`. It measures div8's delay to q and div_clk at ss_hot and ff_cold with ngspice (`flow/div8_delay.sp`), runs the stock OpenROAD flow on sky130hd (`flow/config.mk`, `flow/aramdll_logic.sdc`) with both libraries and a 5% derate, and times the routed netlist with OpenSTA at each library with that corner's fastest ring period and div8 delay, at 40% and 60% reference duty. It then runs `tests/rtl/tb_gate.sv` on the routed netlist in Icarus with the cell delays of each library: the search's counts at reference phases 50 ps apart across a frame, at the slow and fast delays, and a lock from reset at typical, whose switching over 64 locked cycles gives the power. It prints slack_slow_ns and slack_fast_ns (worst of setup and hold), violations (routing, antenna and design-rule counts together), derate_pct, power_mw and gate_failures. A missing or unreadable report fails the bench. `--reports-only` times and reports a flow already run in the work folder while you work on the reports. The figures and what they show are in the note "Timing of the logic on sky130hd".

Set NUM_CORES to run the flow on fewer workers than the machine has, because the bench takes nproc by default. Before you run the flow, `make flow-quick` (`flow/quick_check.py`) maps the logic with yosys and abc to ss_100C_1v60, places it roughly with OpenROAD, buffers it without timing repair and times it with the flow's constraints. It takes under a minute and lists the worst path into each register, so the reference domain can be brought under about 9 ns there first. Its slack is a few nanoseconds worse than the routed flow's, because it repairs no timing.

The benches around a ring stub hold the ring at eight times the reference once injection is on, so they check the sequence and not the loop's dynamics. The logic bench closes the loop around the real-number model, on the line and block delays of each corner.

| Case | What it checks |
|---|---|
| cold_lock_CORNER_MHZ | lock within 4 µs of reset release at 75, 83, 91, 98 and 100 MHz on each corner line, with no retry of the first window, then 64 cycles of held lock |
| calibration_too_slow, calibration_too_fast | cal_fail, STATUS.cal_fail and CAUSE 1 or 2, no lock |
| first_window_retry, first_window_neighbour | the first 1 or 4 windows after the search withheld: lock within 600 cycles, no restart at a code already tried |
| first_window_never | every window withheld: cal_fail with CAUSE 3 within 600 cycles, no restart at a code already tried |
| handover_both_ways, _ss_hot, _ff_cold | a reference ramp toward the nearer fine end with a coarse code beyond it that forces a handover each way in lock: lock and lol, eighth-edge spread within 50 ps, no clk_out pulse under 40% |
| reference_drop_N, _ss_hot, _ff_cold | 1, 2 or 3 reference edges dropped in lock with the architecture's 0.4 T window timeout: lol at once, no clk_out pulse under 40%, relock |
| reference_drop_N_no_timeout | the same on the tt line with a window that never times out, as the transistor window is today (listed misses) |
| lockcfg_track_smaller, lockcfg_track_larger | LOCKCFG written in TRACK to window 4 and to window 12, then a 1.2% reference step that costs lock: lol set, lock set again within 96 cycles and held |
| relock_fast_side, relock_slow_side | standby, the reference moved by 0.67% either way (about four fine steps), wake: lock within 24 cycles, no clk_out pulse under 40% |
| reference_stuck_low, reference_stuck_high | the reference stuck for 1 µs |
| wake_period_error, standby_sweep | a wake with stale codes, and standby entered across a reference cycle |
| count_start_phase | search counts within one period at every start phase across a frame |
| injection_withheld, register_refusal | no lock without injection, and refused register writes idle and in lock |

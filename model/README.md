# aramdll real-number model

The model is the IP as you integrate it: the logic of `rtl/`, unchanged, wrapped in event-driven SystemVerilog models of the reference buffer, the ring (delay line and injection multiplexer), the divider, the retiming flops, the detector and the output buffer. It has the IP's pins and reads its parameters from a fit file that the model bench writes at each corner from transistor block runs. It runs in Icarus Verilog (`-g2012`), and a 6 µs cold start takes well under a second.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| ref_in | input | 1 | reference, 75 to 100 MHz |
| rst_n | input | 1 | reset, active low |
| stby | input | 1 | standby |
| reg_we, reg_addr, reg_wdata | input | 1, 4, 8 | register write port, sampled on the buffered reference |
| reg_rdata | output | 8 | register read data |
| clk_out | output | 1 | output clock |
| lock, lol, cal_fail | output | 1 each | lock, loss of lock, calibration failed |
| coarse, fine | output | 4, 8 | code readback |

The registers and the start-up sequence are those of the logic. Drive `rst_n` from 0 at time 0, so that the logic sees the reset edge.

## Equations

Every time below is in ps and comes from the fit, except where a rule of the design sets it.

| Block | Behaviour |
|---|---|
| reference buffer | ref_clk follows ref_in after `refbuf_delay_ps` |
| delay line | the ring period at code (c, f) is `base[c] + span[c] × shape(f)`, with `shape` interpolated linearly between the knots; each half period is half of it |
| retiming flops | req passes two flops clocked by the ring; at the rising edge that starts count 4 the code of s, t and f is loaded, so it acts on the second half of the frame; reset presets (8, 128) |
| divider | the Johnson count advances on each rising ring edge; q and div_clk follow `ringbuf_delay_ps + divider_delay_ps` later; the ring stops at count 7 |
| run | a start is at once with injection off, and on the next ref_clk edge with injection on; the first osc edge comes `restart_delay_ps` later, at count 0, and its high phase is `restart_stretch_ps` longer than half a period (after an injection, `inject_stretch_ps`), as the restart run measures it; a stop waits two ring edges and then ends after the falling edge, with osc low |
| window | at the falling edge of count 7 injected is cleared, and the window opens only while ref_clk is low. With ref_clk already high the own edge passes on time and injected stays low. An open window is closed by a ref_clk edge before the own edge plus `window_timeout_ps`, and the next frame starts `inject_delay_ps` later with injected set. With no reference edge the own edge leaves `window_timeout_ps` late, and no window opens again until the ring has stopped. |
| detector | the tap falls `tap_lead_ps` before each own osc edge and rises half a period later; early is 1 if the tap is low at the ref_clk edge plus `detector_offset_ps`, inverted when `detector_sign` is -1, and changes `detector_delay_ps` after the edge; a stopped ring reads early |
| buffers | ring_clk and clk_out follow osc after `ringbuf_delay_ps` and `outbuf_delay_ps` |

With these delays the loop carries exactly the latency of the design: the decision at reference edge n is taken by the logic at n + 1, loads at count 4 of that frame, and is seen half at n + 2 and whole at n + 3. At lock the own tap edge lands `detector_offset_ps` after the reference edge, so the ring runs at `(T_ref + detector_offset_ps + tap_lead_ps - inject_delay_ps - inject_stretch_ps) / 8`, and the injected edge reaches osc `inject_delay_ps - tap_lead_ps - detector_offset_ps` after the own edge would have. This steady offset is the sawtooth that the injection leaves on clk_out over a frame.

## Fit file

The model reads the file named by `+aramdll_fit=PATH` (or the `PARAMETERS` parameter) at time 0. A missing file, an unknown key, a key given twice, a value that is not a number or out of range, or a missing coarse code stops the simulation with `$fatal`.

| Line | Meaning |
|---|---|
| `refbuf_delay_ps 146.5` | one line for each delay of the table above |
| `detector_sign 1` | 1 when early means a fast ring, -1 when the detector is inverted |
| `restart_stretch_ps -12.0`, `inject_stretch_ps -145.0` | optional, 0 when absent; may be negative |
| `coarse C BASE SPAN` | period at fine 0 and its growth up to fine 255, for each of the 16 coarse codes |
| `knot F SHARE` | share of the span at fine code F, rising from `knot 0 0` to `knot 255 1`, at most 40 knots |

## Fit

The model bench fits the parameters at each corner from transistor runs, with every block from `analog/` and the loads of the loop. On the ring buffer output these are div8, outbuf and the wire to them. The runs follow one another, because each is placed from the figures of the runs before it.

| Run | Parameters |
|---|---|
| open ring (the line_tuning deck) at fine 0 of coarse codes 0, 1, 2, 4 and 8 and at fine 255 of coarse codes 0, 1, 2 and 4 | `coarse`; base and span are interpolated linearly between the measured coarse codes, above coarse 8 the base grows by the step from coarse 4 to 8, and the span of coarse 4 holds above it |
| open ring at fine 32, 64, 128, 192 and 224 of the band code that holds 1250 ps nearest the middle of its fine range | `knot`, until the search's code is known |
| the ring with its divider, detector and output buffer, stopped at a code whose eighth edge comes a little ahead of the reference, restarted by a reference edge, injected by the next one and run past a missing one; run again with the first period's stretch taken off the code when the reference edge came before the window | `refbuf_delay_ps`, `ringbuf_delay_ps`, `divider_delay_ps`, `outbuf_delay_ps`, `window_timeout_ps` |
| the model with these delays and an ideal detector, started cold | the coarse code at which the logic's search settles |
| open ring at the same five fine codes of that coarse code, when it is another one | `knot` |
| the detector on ref_buf and the tap of the ring running free at the lock code of that coarse code, with the multiplexer, ring buffer and core wires as loads, and a reference edge every two ring periods and a step, so that the tap fall walks across the reference edge in eighths of a period, then in 20 ps and then in 5 ps steps, each sweep centred on the threshold of the one before | `detector_sign`, `detector_offset_ps`, `detector_delay_ps` |
| the ring of the restart run at the lock code of that coarse code, restarted on a reference edge and injected by the three after it, repeated at the new lock code until the code it ran at is within 2 fine steps of it | `restart_delay_ps`, `restart_stretch_ps` from the restart frame, and `inject_delay_ps`, `inject_stretch_ps` and `tap_lead_ps` from the settled frames; `coarse` is scaled by the ring's period over the open ring's at that code |

The detector, the injection and the restart frame are taken at the search's coarse code, because the injection delay, the tap lead and the detector's threshold all change with the coarse code. At tt the search settles at coarse 1 while the open ring's lock period lies nearest the middle of coarse 0, and at coarse 1 the injected edge reaches osc about 80 ps sooner and the detector's threshold lies about 25 ps later. `tap_lead_ps` is the lead of the own eighth edge's tap fall over the osc rise that the frame's periods put it at, so that the model's own tap edge lands where the injection run measured it. It is 7 to 14 ps longer than the lead of the frame's other edges.

With `--segments`, the bench also measures fine 47, 143 and 239 and steps the shape at every segment boundary, as the note Model: a fine segment weighs about 20 units describes. The loop bench and CI do not use it.

## Assertions

Each assertion counts a failure, prints an error and is reported by the model bench, which then fails.

| Invariant | Check |
|---|---|
| no output pulse under 40% of the period on a coarse step | the low phase before a coarse load, which runs at the old period, is judged against its fall-to-fall cycle, half at the old period and half at the new |
| standby keeps every code | the code that the retiming flops hold when the ring stops in standby is still there when stby falls, and at the restart after it unless the logic has reset the flops for a new search |
| tracking bandwidth under a tenth of the reference | while lock is set, the fine code moves at most 5 LSB in 8 decisions, the slew that follows a one-LSB period tone at a tenth of the reference. The decision that hands over to another coarse code is left out, because its jump by K is not a slew. |

## Running

`make model-build` compiles the model with `model/tb_model.sv` into `build/model/aramdll_model.vvp`. The testbench drives the pins from a schedule file (`+schedule=PATH`, lines of a time in ns, then `rst_n V`, `stby V` or `write ADDR DATA`) and generates the reference from plusargs (`+ref_period_ps`, `+ref_first_ps`, `+modulation_ps`, `+modulation_ratio`, `+modulation_start`, `+step_ps`, `+step_after_ns`). `+aramdll_trace=PATH` writes every reference edge, tap fall, clk_out rise, frame, code load and flag change. `+sweep_events=PATH` makes the testbench write each injected edge with the own edge that it replaced, every state change of the logic and every carry of the integrator, and a closing line at the end of the run.

The model bench (`bench/model.py`, `make model-tt`) runs the block benches at a corner, writes the fit, and prints three figures.

| Figure | Definition |
|---|---|
| cold_lock_us | time from reset release to the lock that holds to the end of a 6 µs run, 100 MHz reference, CTRL.run written as soon as the reset synchroniser lets go, worst over 8 reference phases; a run with no such lock gives 6 |
| track_bw_ratio | from a cold start, 4.5 µs after reset, the reference period is modulated by a sine of 8 fine LSB (one LSB of ring period) at 0.005 to 0.16 of the reference frequency; the tone is one LSB of ring period at the code that the cold start locked at, and the gain from reference period to the ring's own frame length, relative to its value at the slowest tone, falls 3 dB at this share of the reference frequency |
| model_dj_pp_ps | peak-to-peak time interval error of clk_out against an eighth of the reference period, over the locked frames of each cold start (from the first reference edge after the lock that holds to the end), worst over the 8 reference phases; the loop bench takes dj_pp_ps the same way on transistors |

`make -j3 model-sweep` fits the model at each corner and starts it cold across two coarse intervals and across the reference range, and writes `doc/model_sweep.md`, which describes the sweeps.

For the relock case of the loop bench, `model_relock` writes the stored codes with CTRL.manual and CTRL.hold from reference cycle 3 (edges at 5 ns + n × 10 ns), raises stby before cycle 16, clears CTRL.hold during standby, lowers stby before cycle 20, and makes the reference edges after the restarting edge 150 ps late. It stops with an error when the ring does not wake at the stored code with injection on. The loop bench prints the model's clk_out jitter over as many locked frames as its own run holds (model_dj_pp_ps) beside dj_pp_ps. `compare_response` gives the RMS difference of the model's and the transistors' own-edge phase errors over the first 24 reference cycles after the restart, as a share of the largest transistor phase error in them.

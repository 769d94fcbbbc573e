# st_retime clocked from osc

## Cause

st_retime took its clock from rclk, the ring buffer output, which lags osc by about 250 ps at tt. With the first-loop inj_mux the code bits landed so late that, at 800 MHz, fine units switched on during the next osc edge, and line_steps gave a 3.7% pulse on osc at tt (note "st_retime: fine units switched on during an osc edge").

## Fix

st_retime now takes its clock from osc through two small inverters of its own (0.42/0.84 um, then 0.84/1.68 um), which feed its former clock buffer and the fine enable latch. This skips the ring buffer and adds about 2 fF to the fine load on osc. The benches that model st_retime as a load (line_tuning, duty, noise, model and window) carry 2 fF and 10 um of metal 1 on osc in its place, and the 9 fF less on the ring buffer output.

A first cut, kept in the commit "Clock st_retime from osc and step line_steps through every code that reaches the band", connected osc straight to the clock buffer of st_retime, about 9 fF of gate and 20 um of wire on osc. line_steps met min_pulse at every corner with it (41.8, 42.5 and 43.1% at tt, ss_hot and ff_cold), but the heavier osc moved the fitted 800 MHz codes, and the loop bench then started at tt from (0, 220), where osc does not swing fully (pending row osc-swing-code0). The loop did not lock at tt, and model_error_pct was 22.0% at ss_hot (loop bench, schematic, signoff sim runs of 2026-12-22). The loop bench takes as its lock code the band code whose fine code lies farthest from both fine ends, so a small change of the osc load can move it from coarse 1 to coarse 0, while the logic's own search locked at (1, 33) in the model fitted to those blocks at tt (model bench, same day). The loop bench now takes its lock code from a cold start of the model fitted in its own run, the code at which the logic's own search and tracking lock, so a change of load no longer moves its start away from the code the IP uses. With the present blocks the two rules give the same code at tt and ff_cold and (0, 49) for (0, 50) at ss_hot, where relock went from 17 to 18 cycles and model_error_pct from 9.0 to 8.4% (loop bench, schematic, signoff sim runs of 2026-12-22).

line_steps now also measures coarse codes above the first six until one lies wholly below the band, so at ff_cold it steps from coarse 4 to 5 as well, which the loop can make there.

| Corner | Steps, up and back | Shortest pulse, osc and ring buffer output |
|---|---|---|
| tt | (0, 236) to (1, 42) at 800 MHz, (1, 222) to (2, 74) and (2, 74) to (3, 3) at 600 MHz | 45.8 / 43.4%, 43.5 / 41.8%, 47.9 / 47.2% |
| ss_hot | (0, 205) to (1, 26) at 600 MHz | 47.5 / 42.5% |
| ff_cold | (2, 94) to (3, 14) at 800 MHz, (3, 180) to (4, 81) and (4, 81) to (5, 16) at 600 MHz | 45.3 / 46.3%, 43.0 / 44.7%, 47.4 / 48.1% |

The figures come from line_steps through signoff sim at each corner (schematic, 2026-12-22). min_pulse is met at every corner, with the least margin on the ring buffer output at 600 MHz at tt.

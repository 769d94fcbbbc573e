# Model: injection delay taken from a restart

## Cause

The model bench took the injection delay (`inject_delay_ps`, ref_buf to the injected osc rise) from the restart run, where a stopped ring starts on a reference edge. In lock the reference edge is injected into a running ring instead, whose multiplexer and fine load are in another state when the edge arrives. With the restart delay in its place the model's steady eighth-edge offset (injected edge minus own edge at osc, `inject_delay_ps - tap_lead_ps - detector_offset_ps`) was 72, 200 and 45 ps at tt, ss_hot and ff_cold, so the model could not predict the loop's jitter.

## Fix

The bench now runs the ring at the model's lock code, restarts it on a reference edge and injects the next three. The delay and the stretch of the following period are taken over the last two frames, and the restart delay stays for restarts only. Because the lock code depends on the injection delay, the run is repeated at the new lock code until the code it ran at is within 2 fine steps of it. The first estimate of the lock code uses the first injection of the restart run. The model also traces clk_out, and the model bench prints its jitter over the locked frames (model_dj_pp_ps).

| Corner | restart_delay_ps | inject_delay_ps | Steady offset before | Steady offset now | model_dj_pp_ps |
|---|---|---|---|---|---|
| tt | 325.1 | 315.8 | 71.8 ps | 62.5 ps | 68.2 ps |
| ss_hot | 468.8 | 399.9 | 199.9 ps | 131.0 ps | 136.0 ps |
| ff_cold | 310.1 | 303.8 | 44.6 ps | 38.3 ps | 40.3 ps |

The figures come from `signoff sim` of the model bench at each corner (schematic blocks, the model for model_dj_pp_ps). Each injection run landed within 0.6 fine steps of the new lock code, so none was repeated. In a first version, whose first lock code came from the restart delay, the ss_hot run was repeated: at (0, 49) it gave 406.7 ps with the own tap edge 46 ps before the reference edge, and at (0, 51) 400.0 ps with it 12 ps before, so the delay moves little with the phase of the own edge. At ss_hot osc swings only 0.11 to 1.39 V at the lock code (0, 52) in this run, so the delays there hold for the present ring only.

The running ring's delay is only 9 ps shorter than the restart's at tt but 69 ps shorter at ss_hot. The offset that remains is the transistor skew of the model bench's deck, about one reference NAND3 delay, and not an artefact of the fit. The model's jitter follows it: 7/8 of the offset as a sawtooth over the frame plus the one-LSB dither of the fine code.

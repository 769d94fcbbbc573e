# A mixed trial's code outputs settled after st_retime's load

## Cause

In the clean-clone CI run of commit de66b0f the typical gate-level lock run failed one model assertion: LEARN's step from (0, 81) to (1, 121) at 1853.7 ns gave a 456 ps pulse in a 1151 ps cycle. The RTL lock runs never show it, and the same run on a netlist routed on 3 cores passed, so the failure depends on the netlist's delays.

st_retime loads the code at count 4 of a frame, about half a reference period after the edge that changed it. In a mixed trial the fine output was computed from registers every cycle through the ramp's multiply by the ramp count, a division by 4 and two adds (mix_offset), then the floor clamp and the thermometer encoder. In the quick check that path was 22 ns long at ss_100C_1v60 (−12.7 ns at the output's 9 ns budget), so at typical a load at count 4 could take a fine code that was still settling, beside a coarse code that came straight from a register. Such a frame runs a code pair that the mirror rule never allows. This explanation fits the data, but it was not seen in a waveform.

## Fix

The ramp's two codes and the mirrored code are now registers, loaded with every change of the proxy or the ramp count, so the coarse and fine outputs come from registers through a few multiplexers, the floor clamp and the encoder. The logic bench and tests/rtl give the same results as before.

In both flow runs of branch logic-19 (commit 22ed684, 2026-12-24, 3 cores, with the flow settings of commits 437e397 and ccfec6d) the typical lock run locked 318 cycles after the start at (1, 61) with no assertion of the model. Two passing netlists do not prove the cause, because a netlist routed on 3 cores passed before the fix as well, so the row stays open (rtl-gate-level). The second run's count sweep at the slow delays failed for another reason, the ring-rate paths (note "Timing of the logic on sky130hd").

# bbpd: the detector compared the tap with the reference before its NAND3

## Cause

The detector was clocked by ref_buf, the input of the multiplexer's reference NAND3, and sampled the tap, the output of the replica of the ring's return NAND3. At lock the detector balanced the tap against ref_buf, so the injected edge reached osc one reference NAND3 delay after the ring's own edge would have: 48, 71 and 33 ps at tt, ss_hot and ff_cold. The ring then settled fast by that much over a frame, and clk_out carried a sawtooth of about 7/8 of it once a frame.

## Fix

The detector now holds its own copy of the reference NAND3, clocked from ref_buf, and loads it with the gate load of the output NAND2 as ref_b sees it, less the detector's input inverter. The tap in inj_mux carries the gate load of the output NAND2 as ring sees it, less the window logic, the timer, the release gate and the detector inverter. Both loads are plain gate capacitors. The two copies err alike, so their errors largely cancel (bbpd-tap-tracking.md), and the two pass through nearly equal inverters into the sense amplifier. The tail and the precharge still run from ref_buf, a NAND3 and an inverter ahead of both inputs, so the first input to rise wins.

The injected edge and the ring's own edge meet osc through the two mirrored halves of the output NAND2, so the loop's injected-minus-own offset is the time from the tap fall to the ref_b fall in the frame that the reference closes, less the free-running skew of ring against tap. bench/bbpd.sp prints both (`injected_minus_tap_ps`, `tap_skew_ps`) and their difference as `injected_minus_own_ps`. `offset_ps` keeps its old meaning, the tap fall less the ref_buf rise at the decision, which is now about one loaded reference NAND3 delay.

The tap pull-up of the detector (xmi2) and the two gate loads were trimmed with that bench. Each trim moves the figure by several picoseconds per micrometre (xmi2 by about 55 ps per micrometre), so you must rerun bench/bbpd.sp whenever the output NAND2, the tap logic or the fine load on osc changes. A redrawn fine unit moved the tap skew from -1.0 to -4.6 ps at tt before the tap load was trimmed again.

## Results

bench/bbpd.sp with the loop's loads on both inputs (schematic, signoff sim, no mismatch):

| Corner | injected_minus_own_ps | injected_minus_tap_ps | tap_skew_ps | ref_skew_ps | offset_ps | clk_to_q_ps |
|---|---|---|---|---|---|---|
| tt | -0.45 | 10.2 | 10.6 | -9.1 | 160.7 | 424 |
| ss_hot | 0.19 | 7.5 | 7.3 | -6.8 | 240.9 | 606 |
| ff_cold | 0.06 | 12.6 | 12.5 | -10.8 | 110.1 | 300 |

The decision is right 10 ps either side of its edge at every corner. Ten mismatch samples have not been run.

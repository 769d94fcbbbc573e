# Loop: behavioural blocks

The files in analog/behav/ have the same subcircuit names and ports as the transistor blocks in analog/, so you can swap any of them into the loop with `bench/loop.py --behavioural-except`. The analog path (reference buffer, ring and output buffer) is built from B sources that switch a pull-up and a pull-down conductance, with a capacitor that sets the delay of each gate. The supply current therefore flows through the vdd port, and the power of a behavioural block is its CV²f. The divider, the detector and the retiming flops are XSPICE digital models between adc_bridge and dac_bridge, and their outputs are scaled to the supply of the block.

## Ring

The behavioural coarse line is the NAND lattice itself, one gate per forward, turn and return NAND of each of the 16 elements. The return end is a NAND3 with `gate` as its third input, and `tap` is its copy with the third input tied high. Code c therefore takes 2c + 2 gates and the S/T encoding, the gating and the tap behave as in the transistor line. The fine stage draws a current proportional to its code times the slew of `node`, sensed on a 1 fF capacitor, so every set unit adds `fine_stage_cunit` to the load that the multiplexer output drives.

The open ring (bench command run in the scratch folder, with the default parameters) follows

period = 230 ps + 225 ps × coarse + 1.32 ps × fine

In the closed loop, with the detector, buffer and divider loads, it locks at coarse 4 and fine 82 to 83 at 100 MHz (loop bench, behavioural, tt).

## Parameters

Every parameter is a plain `.param` at the top of its file.

| Parameter | Default | Meaning |
|---|---|---|
| coarse_line_tnand | 50 ps | delay of one lattice NAND |
| coarse_line_rout | 2 kΩ | output resistance of a lattice NAND |
| coarse_line_cin | 5 fF | load on the line input (osc) |
| fine_stage_cunit | 1 fF | load of one fine unit |
| inj_mux_tnand | 50 ps | delay of the gate, reference and output NANDs |
| inj_mux_tlatch | 30 ps | delay of the window, hold and injected latches |
| inj_mux_rout | 1 kΩ | output resistance onto osc, which with fine_stage_cunit sets the fine step |
| refbuf_tstage, ringbuf_tstage, outbuf_tstage | 40, 30, 40 ps | delay of each inverter |
| outbuf_rlast | 100 Ω | output resistance into the 0.5 pF load |
| div8_tclk, div8_tgate | 30, 10 ps | flop and gate delays |
| bbpd_tclk | 40 ps | clock to early |
| st_retime_tclk, st_retime_tgate | 40, 10 ps | flop and gate delays |

The `*_swing` parameters set the steepness of the input threshold, and the `*_cin` parameters the input load of each block.

## Behaviour

The multiplexer holds a window latch that sel sets and that is reset once ref is high and tap is low, reset-dominant, and cleared while run is low. While the window is set and ref is low, `gate` is low, so osc waits for ref. A hold latch keeps the reference path open until the ring path has fallen, so osc has no glitch when the window closes. `injected` is set when the reference closes a window and cleared while the ring is stopped.

The divider holds count 7 while run is low, so the first ring edge after a start is count 0. sel is high in the low phase of count 7 when inj_en is high, ld is high in count 4, and run rises at once with run_req and falls only on a falling clock edge. The retiming flops load on the rising clock edge that ends count 4, through a latch that holds the enable while the clock is high, as the transistor block does. Reset presets them to coarse 8 and fine 128.

The detector and every adc_bridge use one input threshold at 0.9 V. An edge at the sampling instant then gives 0 or 1, never an unknown that the logic would take in.

## Known differences

The bbpd compares the tap with the buffered reference, which enters the reference NAND of the multiplexer, so the injected edge comes one NAND later than the ring's own edge would have. The loop settles with the ring about 8 ps a period fast, and clk_out shows a step of about 58 ps once a frame (loop bench, behavioural, tt). Whether the transistor blocks show the same skew depends on the detector's offset, which its own bench tunes.

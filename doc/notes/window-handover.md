# Window: runt when the ring path came back late

## Cause

When gate was driven from the window latch alone, the ring path came back 380 ps after the ring's own edge. The path ran from the tap fall through the reset NAND, both latch gates and the gate driver. At coarse code 0 the injected osc edge reaches the turn NAND (x0) one gate after osc. In the window bench (tt, code (0, 232), schematic), the ring's own edge came 100 ps after the reference, and x0 had already fallen when gate rose. ring stayed high, the reference path shut, and osc fell 383 ps after the injected edge, a high pulse of 31% of the period. The divider counted the runt and the frames slipped.

## Fix

gate now rises straight from ref and tap through one complex gate, gate = run and (not W or (ref and not tap)). It rises ahead of the latch reset, and the latch then holds it high. The reference path is enabled from the inverse of gate, so it shuts one gate after the ring path is back and osc stays high. In the same case gate rose 155 ps after the tap fall, ring fell 76 ps later and ref_b rose 89 ps after that. Gate has since stopped waiting for the tap, and the tap now holds only the reference path (note "Window: a late own edge passed the injection at ss and -40 °C").

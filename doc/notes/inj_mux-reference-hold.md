# inj_mux: reference path released too early or too late after a late reference edge

## Cause

The reference path was enabled by gate through one inverter, so that ref_b rose one gate after gate, when the ring path was expected to be back. Once the output NAND2 was widened five times (inj_mux-output-swing.md), ring carried the heavier load and fell about 200 ps after gate, so the one-gate lead was lost. In the window bench at tt, code (0, 255), with the reference 100 ps ahead of the ring's own edge, ref_b rose before ring had fallen. osc fell 405 ps after the injected edge, a pulse of 37% of the period, the lattice lost the edge and the next frame ran 1.4 ns out of step (schematic).

A latch that held the reference path until ring had fallen then failed the other way. At coarse 0 the line answers the injected osc edge within three gates, so ring only dipped to 0.9 V and rose again. The hold never ended, ref_b stayed low until the reference itself fell, and osc stayed high for 4 ns.

## Fix

The enable is a latch. It is set while gate is low, and it is released once gate is high and either ring has fallen or the tap has risen, which means that the line has answered the injected edge. The inverter on ring adds a small load, which the tap dummy takes up as well. In free-running cycles gate stays high and the latch stays released, whatever ring and the tap do.

A reference NAND3 twice the lattice NAND3 was tried, so that ref_b would rise sooner after the release. It gave the reference copy in the detector a sharper edge than the tap, and the detector's own offset moved from about 3 ps to 25 ps at tt (bbpd bench, schematic), so the NAND3 stays equal to the lattice one.

When the release comes from the tap, the high phase of the injected cycle ends a few gates later than the ring's own path would end it. This happens at coarse 0 when the reference leads the tap, which is the case at lock, and it is not mended yet.

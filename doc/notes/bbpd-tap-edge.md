# bbpd: offset depends on the tap driver

## Cause

The detector was first tuned with a kit NAND3 (sky130_fd_sc_hd__nand3_1) driving the tap, and reached an offset within 1 ps at ss_hot and ff_cold. When the bench was changed to drive the tap from the lattice replica gate (coarse_line_nand3), the faster edge moved the offset to +12 ps at tt and +16 ps at ss_hot (bench/bbpd.sp, schematic). The tap inverter sees the whole tap edge, while its copy on the clock side sees a sharp edge, so the edge rate of the tap shows up directly in the offset.

## Fix

bench/bbpd.sp now drives d from coarse_line_nand3 with the window logic inverter and 20 um of wire as its load, and the tap inverter pull-up (xmi2, 1.0 um) was tuned to that edge. With the final sizes the same bench with the kit NAND3 in place of coarse_line_nand3 gives -21 ps at ss_hot. You must rerun bench/bbpd.sp and retune xmi2 (or xmc1 and xmc2) whenever the tap gate, its load or its wiring changes.

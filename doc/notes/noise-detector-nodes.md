# Noise bench: detector nodes named inside the block

## Cause

The first version of bench/noise.py named the inner nodes that it kicked in the detector and the buffers (xbbpd.dn, xbbpd.clkb, xbbpd.r and the like). When the detector of the ring rework gained its copy of the reference NAND3 (note "The reworked injection path did not lock at tt"), clkb went away, and the first run stopped with "no such vector xbbpd.clkb". The other blocks were being resized on the same day, so any fixed list of inner nodes would break again.

## Fix

The bench now reads the inner nodes of ringbuf, outbuf and refbuf from the netlist that it simulates and kicks those that cross half the supply on the edge that it times. Stack nodes that stay near a rail are left alone.

The detector's own devices are not kicked. Its tap input is the output of a copy of the lattice return NAND3, and its clock is ref_buf, which also drives the multiplexer's reference NAND3, so the bench counts it as two independent falls of the ring's return NAND3, taken from the ring kicks. The inverters and the latch behind those copies are not in the estimate.

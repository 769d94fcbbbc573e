# div8: slave keeper overpowered the pass gate

## Cause

The first run-retime flop in div8 held its master and slave nodes with unclocked keepers made long (w 0.42 um, l 1.0 um) so that they would lose to the pass gate. In the PDK the current of a 1 um long NMOS is not far below that of a minimum PMOS pass device, so the slave node rose in a slow tug of war. At tt the node took about 500 ps to cross, and the stop request reached run one ring cycle late and in the high phase of osc.

## Fix

The slave keeper is now clocked (two series devices that are off while the slave is open), so a write no longer fights it. The master has no keeper, because it is opaque only while the ring clock is high, which is at most half a ring cycle. The st_retime flops use the same arrangement. Their presets still fight the keeper, which is why its data devices are long (l 0.5 um) and the preset devices are wider than minimum.

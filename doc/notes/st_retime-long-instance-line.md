# st_retime: supply node renamed on a long instance line

## Cause

st_retime has 130 ports. In the first bench the instance line connected the supply net `vdd`, which is also the name of the supply parameter (`.param vdd=1.8`). ngspice 45 rewrote that node as `{vdd}` on the expanded instance line, which made a new, undriven net. Every device in st_retime then ran from about 1.1 to 1.4 V, the clock gate never opened and no bit loaded. A resistor-only test shows the same substitution once an instance line has about 100 nodes (95 nodes were fine, 100 were not). The subcircuit definition is not affected.

## Fix

The st_retime bench names its supply net `vpwr` and feeds it from `{vdd}`. You must do the same in any deck that instantiates st_retime (or another subcircuit with about 100 ports or more): no node on such an instance line may have the name of a parameter.

# Loop: retiming flops unpowered on the core's instance line

## Cause

The first loop deck failed at the operating point with a singular matrix at `xcore.{vdd}`. In mdll_core the st_retime instance line has 130 nodes, and its supply node vdd came 129th. The deck sets `.param vdd`, as every bench and signoff header does, and ngspice 45 rewrote that node as `{vdd}`, an undriven net (the same trap as in the note "st_retime: supply node renamed on a long instance line"). A subcircuit definition with vdd as its 101st port is not rewritten when the instance line names the net otherwise.

## Fix

mdll_core names its supply port and net vpwr, so no instance line in it carries vdd after the hundredth node. The port order is unchanged, and a deck connects its own supply to that position as before.

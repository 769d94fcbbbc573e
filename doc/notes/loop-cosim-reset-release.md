# Logic outputs stay low when reset is released before the first clock edge

## Cause

The first loop deck released rst_n at 2 ns and the reference rose first at 5 ns. Under d_cosim with Icarus every logic output then stayed low for the whole run, req never rose and no code was loaded. A small counter module behaves the same way: with its reset released at 2 or 3.5 ns its outputs never leave zero, and with the release at 6 ns or later, after the first clock edge, it counts as expected.

## Fix

bench/loop.py releases reset at 12 ns, after the first reference edge at 5 ns. It also stops with an error when req is still low one reference edge after the release, because a logic that did not start leaves every output low without any message from ngspice.

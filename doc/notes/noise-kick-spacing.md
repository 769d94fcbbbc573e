# Noise bench: ring kicks too close to fit

## Cause

The ring kicks were first placed two periods apart by cycle, each at its own phase within the cycle. A kick late in one cycle followed by a kick early in the next was then only one period from the next one, and after the 0.9 period left out for settling no osc edge remained between them. The fit stopped with "no ring edge to fit between kick 9 and kick 10" (noise bench, tt, code (1, 83), schematic).

After the kicks were spaced properly, the fit on the falling osc edges alone left a residual of 155 fs against 2 fs on the rising edges. The falling edge one period after a kick on a1 had not yet taken the whole step.

## Fix

The ring kicks are taken in phase order, so each one comes at least two periods after the one before. The fit uses the rising and the falling edges together, each set with its own offset, and leaves out every edge within 1.4 periods of a kick. Signs alternate from kick to kick, so neighbours of like sensitivity cancel most of the phase drift that the kicks cause.

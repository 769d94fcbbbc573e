# Restart fit: the tap misses a fall after the injection

## Cause

The model bench found the window's hold in its restart run by counting eight tap falls from the injected osc rise. With the split fine loads at ss_hot, at the model's restart code (0, 124), the period just after the injection is about 260 ps short, and the tap made no fall in it, so only seven tap falls followed before the window held the ring, and the fit stopped with "the ring stopped in the frame after the injection" (loop bench at ss_hot, 2026-12-23 02:22, schematic).

## Fix

The held own edge is now the first tap fall after the eighth osc rise of the injected frame, which the ring makes whatever the tap does just after the injection. On the failed run's waves the fit reads the hold as a window that still waits for the next reference edge, as the first loop's window does.

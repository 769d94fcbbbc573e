# Logic bench: block delays of one corner used with every line

## Cause

The logic bench fitted the model for each case from the line of the case's corner (tt, ss_hot or ff_cold), but it took the block delays for all of them from one file, written from a model bench run at tt. The cases on the ss_hot and ff_cold lines therefore ran with tt delays, for example a 146 ps reference buffer where the ss_hot blocks give 181 ps and the ff_cold blocks 116 ps.

## Fix

The bench keeps one delay file for each corner and reads the file of the case's line corner. Each file was typed in from the fit of a model bench run at its own corner (schematic, 2026-12-22) and names that run. The window timeout is the exception: the transistor window does not time out yet, so each file takes the architecture's 0.4 T at 800 MHz (500 ps). With these files every case of the logic bench passes except handover_both_ways, which stays a listed miss (logic bench run of 2026-12-22).

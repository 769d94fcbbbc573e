# Noise bench: .noise aborted with exit status 0

## Cause

The first bias-point deck forced each ring node with a plain DC source and named that source as the input of `noise`. ngspice printed "Noise input source vforce0 has no AC value", then "noise simulation(s) aborted", and went on to the next command. `onoise_spectrum` was then missing, and ngspice still exited with status 0, so a script that checked only the exit status would have read no spectrum or an old one.

## Fix

Every forcing source in bench/noise.py carries `ac 1`. The noise current is read from `onoise_spectrum`, which does not depend on the AC value, so the extra sources change nothing in it. The bench also fails on any log line that contains "aborted", "not available" or "no such vector", as well as on lines that start with "error".

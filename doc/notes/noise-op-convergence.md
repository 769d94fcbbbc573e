# Noise bench: slow operating points at the bias points

## Cause

Each `.noise` analysis in the bias-point deck computes its own operating point. With the studied nodes forced, the latches of inj_mux and bbpd are still free, and at every bias point the direct Newton iteration and the dynamic gmin stepping failed before true gmin stepping converged. At ss_hot the deck of 67 bias points took 284 s (noise bench, code (0, 60), schematic, on a shared machine), which alone took the bench past 10 minutes.

## Fix

The deck sets `.option noopiter gminsteps=10`, so each operating point starts from true gmin stepping. On the first eight bias points of that deck the run time fell from 79 s to 19 s, and the noise spectra were the same to four digits.

# Lattice gates drawn at twice the minimum length

## Cause

The first cut drew the lattice NAND2 at 0.30 um to slow the line, so that the slowest code would stay below 545 MHz at ff_cold, and to lower flicker noise. The doubled length raises the gate capacitance of every load and lowers the drive, so the loaded delay went up about four times. At tt the coarse step was about 900 ps and code 15 ran below 100 MHz (open ring, schematic, four codes).

## Fix

The lattice NAND2 is drawn at 0.15 um. The loaded gate delay is then about 87 ps at tt, 123 ps at ss_hot and 50 ps at ff_cold (line_tuning, schematic, a quarter of the coarse step at the 800 MHz code), and code (15,255) still runs at 209 MHz at ff_cold, far below the 545 MHz allocation. The slow end needs no help from longer gates.

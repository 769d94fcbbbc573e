# d_cosim hangs on a port wider than 32 bits

## Cause

The first aramdll_loop had one 62-bit `code` output. Under d_cosim with Icarus (simulation="ivlng") ngspice stopped at the initial transient solution and spun at full CPU. A test module with a 33-bit output does the same, and one with a 32-bit output runs. The Icarus shim handles each port as one 32-bit word, so a wider port never finishes its output loop.

## Fix

The code leaves the logic (now aramdll_logic) as three ports, `s[15:0]`, `t[15:0]` and `f[29:0]`. In the d_cosim instance they are listed as d15 to d0, d31 to d16 and d61 to d32, because each vector maps with its top bit first. Keep every port of a d_cosim top at 32 bits or fewer.

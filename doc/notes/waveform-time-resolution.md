# Repeated time stamps in wrdata files

## Cause

By default, wrdata writes every number with eight decimals in the mantissa (for example 4.01000000e-06). Near a source breakpoint ngspice takes time steps far shorter than a femtosecond. At 4 us the last printed digit is 10 fs, so shorter steps print as the same time and `read_wrdata` stops with "time is not increasing". A scratch schematic deck of two RC nets, driven by a pulse source and a PWL source with 1 ps edges and saved from 4.00 us to 4.03 us, gave 20 repeated time stamps in 6,471 rows.

## Fix

Set `numdgt` in the control block before `wrdata`:

```
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loop.txt v(ref) v(clk_out) v(lock)
```

The same deck then wrote no repeated time stamp. Note that the file grows by about 40%, because each cell takes 23 characters instead of 16.

`read_wrdata` still rejects a repeated time stamp instead of dropping the row, because two merged samples would give a crossing a zero time step to interpolate across. Its error message names `numdgt` when the times are equal.

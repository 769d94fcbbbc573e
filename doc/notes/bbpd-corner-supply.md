# bbpd and window benches: the deck's own supply overrode the corner

## Cause

The bench decks set `.param vdd=1.8` after their `.lib` line. signoff drops the `.lib` line and puts its corner header first, with `.param vdd=1.71` at ss_hot, but it keeps the deck's own `.param` lines, and ngspice takes the last definition of a parameter. The first ss_hot runs of bench/bbpd.sp and bench/window.sp therefore ran the ss models at 105 °C with a 1.8 V supply. A two-line deck with `.param vdd=1.71` followed by `.param vdd=1.8` prints 1.8 V.

## Fix

bench/bbpd.sp and bench/window.sp set no supply of their own and run through signoff (`make bbpd-offset`, `make inj_mux-window`). The block benches bench/div8.sp, bench/outbuf.sp, bench/refbuf.sp and bench/st_retime.sp still set `.param vdd=1.8`, so any corner run of them through signoff runs at 1.8 V.

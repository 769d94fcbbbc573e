# Duty: fast transistors at 105 °C at the lock code

## Fault

The specification's row "Duty cycle 45 to 55% under mismatch, untrimmed, every corner (transistors)" was run at tt, ss_hot, ff_cold and ss at -40 °C only, and the duty bench measured the lowest coarse code that reaches 800 MHz, which at tt is coarse 0 and not the code (1, 48) that the loop locks on. With fast transistors at 105 °C and resistors and capacitors low, clk_out's duty without mismatch at the loop's lock code was 54.0 to 54.2% at 1.89 V and 54.1 to 54.2% at 1.71 V, so mismatch spread samples up to the limit. The duty bench, changed to measure the search's code and to measure that code again without mismatch, gave 52.78 to 54.92% at 1.89 V (codes (1, 172) to (1, 193)) and 52.90 to 54.89% at 1.71 V (codes (1, 86) to (1, 109)) over its ten samples (signoff sim of 2026-12-26 on the circuit of commit efaa0d7). Those ten pass by 0.08 point, so other draws cross 55%.

## Cause

The duty deck without mismatch at a fixed code near each corner's lock code (scratch runs of 2026-12-26 with signoff's ngspice start-up file, not kept) gives:

| Corner | Code | osc | rclk | clk_out |
|---|---|---|---|---|
| ss, 1.71 V, -40 °C | (0, 29) | 48.24% | 47.48% | 46.73% |
| ss_hot | (0, 37) | 52.76% | 52.41% | 52.14% |
| tt | (1, 48) | 52.27% | 53.16% | 53.11% |
| ff_cold | (2, 64) | 52.12% | 53.57% | 53.72% |
| ff, 1.89 V, 105 °C | (1, 186) | 52.82% | 53.99% | 54.06% |
| ff, 1.71 V, 105 °C | (1, 100) | 52.75% | 54.23% | 54.17% |

osc runs at 52.1 to 52.8% at every corner but ss at -40 °C, where it runs at 48.2%, and the ring buffer and outbuf take that corner down by 1.5 points and ff at 105 °C up by 1.2 to 1.4 points. The nominal duty thus spans 7.4 points from ss at -40 °C to ff at 105 °C, and mismatch spreads clk_out with a sigma of 0.77 and 0.66 point at those two (ten seeds at the fixed codes), so the 10-point window holds only 2.6 points of it.

A shift of the same size at every corner cannot help, because the room at ss at -40 °C (0.61 point) and at ff at 105 °C (0.08 point) together is the whole margin. The ring and the ring buffer were left as they are: the osc load sets the lock codes, and the ring buffer's rclk fall times div8's stop (note "Duty: the ring buffer with slow transistors at -40 °C"). The outbuf drives only clk_out, and its input gate on rclk keeps its size.

## Scratch runs of the outbuf

Each row changes one outbuf device; the shift of clk_out's nominal duty is in points (fixed codes as above):

| Change | ss, -40 °C | ff, 1.71 V, 105 °C |
|---|---|---|
| output nmos 28 to 34 um | -0.61 | -0.71 |
| second-stage nmos 3 to 4 um | -1.17 | -1.09 |
| output pmos 64 to 56 um | -0.94 | -0.68 |
| second-stage pmos 6 to 5 um | -1.43 | -1.06 |
| output nmos low Vt | -0.73 | -0.76 |
| second-stage nmos low Vt | -0.85 | -1.04 |
| input nmos low Vt | +1.30 | +1.16 |
| third-stage nmos low Vt | +0.74 | +0.96 |
| third-stage pmos high Vt | +2.64 | +6.60 |

The high-Vt pmos moves ff far more than ss because of the kit's corner of that device, not of its threshold, so it was not used. The two low-Vt nmos together raise ss at -40 °C by 0.45 point and ff at 105 °C by 0.12 point, and the low-Vt input nmos, with its larger overdrive on rclk's slow edges, cuts clk_out's mismatch sigma at ss at -40 °C from 0.77 to 0.59 point. The output nmos then brings every corner down alike. With ten seeds at the fixed codes:

| outbuf | ss, -40 °C, lowest | ff, 1.71 V, 105 °C, highest |
|---|---|---|
| before | 45.61% | 54.92% |
| low-Vt input and second-stage nmos, output nmos 34 um | 45.82% | 54.28% |
| the same with the input stage 1.5 times as wide | 45.48% | 54.21% |
| low-Vt input and second-stage nmos, output nmos 38 um | 45.48% | 54.02% |

The first scratch runs were made without signoff's ngspice start-up file (ngbehavior=hsa), which moved clk_out by up to 0.4 point and made a narrower second stage look like a fix; every figure above is with it.

## Fix

In analog/outbuf.sp the input nmos (xm1) and the second-stage nmos (xm3) are low-Vt devices of the same sizes, and the output nmos (xm7) is 36 um instead of 28 um. With the outbuf bench at tt (`bench/outbuf.sp`, an 800 MHz input from kit inverters into 0.5 pF, run outside signoff with its start-up file) clk_out's 20 to 80% rise and fall are 68.9 and 45.5 ps against 68.1 and 53.8 ps before, the outbuf takes 2.02 mW against 1.98 mW, and its input 3.15 fF against 3.20 fF. The duty rows at ff with 105 °C at both ends of the supply (duty_low_fast_hot and duty_high_fast_hot in signoff/aramdll.toml) stay.

## Runs

signoff sim of the duty bench on the fixed circuit (2026-12-26, every duty row, ten samples at each corner's lock code for a 100 MHz reference, extracted line):

| Corner | Lock codes | clk_out, ten samples | clk_out without mismatch |
|---|---|---|---|
| tt | (1, 35) to (1, 57) | 51.63 to 53.38% | 52.41 to 52.58% |
| ss_hot | (0, 30) to (0, 45) | 50.78 to 52.68% | 51.32 to 51.48% |
| ff_cold | (2, 54) to (2, 76) | 52.02 to 53.67% | 52.64 to 52.80% |
| ss, 1.71 V, -40 °C | (0, 22) to (0, 39) | 45.63 to 47.79% | 46.36 to 46.60% |
| ff, 1.89 V, 105 °C | (1, 172) to (1, 193) | 52.30 to 53.99% | 53.29 to 53.47% |
| ff, 1.71 V, 105 °C | (1, 86) to (1, 109) | 52.47 to 54.17% | 53.31 to 53.50% |

The nominal figure is measured at each sample's lock code, so it moves a little from sample to sample.

The clean-clone CI run of commit ed1d619 (2026-12-26, 8 cores, empty HOME) gave the same figures on every duty row and on the loop rows below.

signoff sim runs of the loop benches on the fixed circuit (2026-12-26, extracted line), against the clean-clone CI run of commit efaa0d7 and, for loop_manual, the signoff sim run of 2026-12-25 on the circuit of commit 0900e5c: the loop bench at tt, ss_hot and ff_cold gave relock 17, 16 and 18 cycles (17, 16, 18), dj_pp_ps 29.2, 34.4 and 16.6 ps (29.2, 34.4, 16.7), model_error_pct 26.6, 13.7 and 27.3% (26.4, 13.7, 27.0) and power 3.58, 3.31 and 3.95 mW; loop_one at ss with -40 °C locked 0 with dj_pp_ps 129.1 ps (128.9 ps), and loop_manual at ss_hot 61.6 ps (61.7 ps).

## Left open

The room is 0.63 point at ss at -40 °C and 0.83 point at ff at 105 °C. What is left is osc's own duty at ss at -40 °C, 4 points under the other corners, which only a change in the ring would mend. The duty deck loads rclk with a capacitor for div8 and osc with one for st_retime's clock input, not with those blocks.

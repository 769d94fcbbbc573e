# The first K estimate was biased by up to 16%

## Cause

The search first estimated K as 112 × (n(c, 16) − n(c + 1, 16)) / (n(c, 16) − n(c, 128)), a ratio of count steps. A count is the reciprocal of the period, so a count step is the period step divided by the product of the two periods, and the two steps have different products. The estimate came out low by the factor (p + 112 × LSB) / (p + coarse step), where p is the period at (c, 16). In tb_sar it gave 161 against 170.5 on the middle line, and 157 against 166.7 and 196 against 233.3 on the others.

## Fix

The estimate multiplies each count step by the other count, K = 112 × (n(c, 16) − n(c + 1, 16)) × n(c, 128) / ((n(c, 16) − n(c, 128)) × n(c + 1, 16)), which is exact in period terms. A serial shift-and-add multiply and a restoring division compute it in about 45 cycles while the fine decisions run. The middle line now gives 170. The rest of the error is one count in each count step, and tb_sar allows exactly that.

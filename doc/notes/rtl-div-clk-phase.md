# The count decode depends on the count at which div_clk rises

## Cause

The count snapshot adds 8 for every rising edge of div_clk to the Johnson count captured beside it. That sum is the ring edge count only if div_clk rises as div8 enters count 0. The transistor div8 drives div_clk from the inverse of q3, so it rises at count 0 (q = 0000). The behavioural div8 in analog/behav/ drives div_clk from q0, which rises at count 1. With that div8, every snapshot taken in count 0 reads 8 low, so some 16-cycle counts are wrong by 8 and a search decision can flip.

## Fix

The logic keeps the transistor convention, and doc/logic.md states it. A behavioural or real-number divider must raise div_clk at count 0 (div_clk = not q3). tb_count drives div_clk as not q3. Driven from q0 instead, it fails 53 of its 97 cases.

# A 4-cycle count is shorter than the snapshot's answer

## Cause

The coarse decisions count over 4 reference cycles. The edge counter holds one request at a time, and its answer crosses two ring_clk flops, waits for the next falling ring edge and the next rising div_clk edge, and crosses two ref_clk flops back. In the logic bench around the model (tt line, 75 MHz) the answers came 40 to 54 ns after the request, 3 to 4 reference cycles, and the first trial at (8, 16), where div_clk runs at 25 ns, was not answered before its second snapshot was due. The search read the count as zero. That trial is slow anyway, but a fast code near the target on a slow corner could be refused the same way.

## Fix

When the first answer of a count is not back by the time the second snapshot is due, the window is doubled once, and every count is scaled to the 8-cycle scale of a fine count before it is judged or kept. `tb_sar` has a case with answers after 5 cycles (slow answers), which ends on the fast side of the target in 146 cycles against 116 with prompt answers.

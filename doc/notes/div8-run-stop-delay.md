# div8: run fell too late in the low phase

## Cause

In the first version the stop request was retimed on the falling edge of the ring clock, and run came from the second flop through two NOR gates and two inverters. In the div8 bench at tt, run fell 470 ps after the falling edge of clk, which left about 150 ps before the next rising edge at 800 MHz and less at ss_hot. A late run cuts the next pulse of osc.

## Fix

The request is now retimed on the rising edge, and clk itself is a term of run (run = rst_n and (run_req or run_hold or clk)). When run_hold falls during the high phase, run stays high until clk falls and then falls after one NOR3 and one NOR2. The div8 bench reports the delay as `run_stop_ps` (152 ps at tt and 200 ps at ss_hot, schematic). Note that this depends on the ring stopping once run is low. If the ring kept running, run would follow clk.

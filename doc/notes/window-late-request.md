# Window: the request came after the ring's own edge

## Cause

In the first transistor loop, sel was decoded from count 7 while the ring clock was low, so the window path started at the osc falling edge in count 7. At tt and code (0, 232) it needed 596 ps to pull gate low, while the ring's own edge left the lattice 335 ps after that osc edge. The reference never replaced an edge.

A level sel through count 7, with the window latch set when sel and tap were both high, was still late. In the window bench (tt, code (0, 232), schematic), sel rose 747 ps after the osc rising edge that starts count 7. Of that, 375 ps were spent in ringbuf, 240 ps in the counter stage and 130 ps in the decode, so sel came 354 ps after the tap rise. The latch followed sel, and gate fell 532 ps after the tap rise, 22 ps after the ring's own edge had left the lattice. Every delay in that path grows at ss_hot while the period at lock stays at 1250 ps, so no sizing of the decode can rescue it.

## Fix

The request is now made one count earlier, and the tap rise itself opens the window.

div8 raises sel while clk is low in count 6, and also while run is low with inj_en high. sel falls as soon as clk rises at the start of count 7.

inj_mux arms while sel is high and tap is low. That happens once a frame, in the tap-low phase at the end of count 6. The next tap rise, in count 7, sets the window latch through two gates, and the gate driver pulls gate low one gate later. The arming latch clears once the window is set, so the tap rise in count 0 cannot set it again.

The decode latency now has to meet two loose bounds. sel must be high before the tap rises in count 7, about half a period after clk falls in count 6. sel must also be low before the ring's own edge in count 7, more than half a period after clk rises. The critical path is the tap rise to gate low, which you compare with the time from the tap rise to the ring's own edge (the tap fall).

| Corner | Code | Tap rise to gate low | Gate low to ring's own edge | Half period |
|---|---|---|---|---|
| tt | (0, 232) | 189 ps | 309 ps | 651 ps |
| tt | (0, 73) | 187 ps | 201 ps | 491 ps |
| ss_hot | (0, 73) | 244 ps | 323 ps | 674 ps |
| ss_hot | (0, 120) | 244 ps | 386 ps | 754 ps |
| ff_cold | (2, 123) | 145 ps | 433 ps | 667 ps |

The figures come from the window bench (schematic), with the ring's own edge about 100 ps ahead of the reference.

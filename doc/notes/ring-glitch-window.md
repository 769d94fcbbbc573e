# Runt pulses on an upward coarse step

## Cause

The lattice element keeps the planned logic: forward gate A(i+1) = NAND(A(i), T), turn gate X = NAND(A(i), S) and return gate R = NAND(X, R(i+1)). On a step from code c to c+1, element c goes from turn (1,0) to pass (0,1). If its input A(c) is high at that moment and the edge has already settled R(c) high, S falling raises X(c) one gate later, while R(c+1) falls only about three gates after T rises (through A(c+1) and X(c+1)). R(c) dips low for about two gate delays and the runt reaches osc. Because every forward gate inverts, A(c) follows osc for even c and the inverse of osc for odd c, so the unsafe half of the cycle alternates between adjacent codes.

With the S and T bits switched together through kit inverters with 80 ps edges, a transient of the open ring (fine 0, twelve positions across one period of the lower code, schematic) gave these results. Positions are given after the osc falling edge for an even lower code and after the osc rising edge for an odd one.

| Corner | Step | Runt pulses (share of T) | Clean positions |
|---|---|---|---|
| tt | 2 to 3 | 11% at 0.83 T, 39% at 0 | 0.17 T to 0.75 T |
| tt | 3 to 4 | 10% at 0.83 T | 0.25 T to 0.75 T |
| ss_hot | 0 to 1 | 6% at 0.83 T, 26% at 0.92 T, 37% at 0 | 0.17 T to 0.75 T |
| ss_hot | 1 to 2 | 13% at 0.83 T, 29% at 0.92 T, 39% at 0 | 0.17 T to 0.75 T |
| ff_cold | 2 to 3 | 9% at 0.83 T | 0.17 T to 0.75 T |
| ff_cold | 3 to 4 | 12% at 0.83 T, 37% at 0 | 0.25 T to 0.75 T |
| tt | 3 to 2, 4 to 3 | none, 49% at every position | whole period |

A downward step is safe at every position because X(c) is pulled low one gate after S rises, which is two gates ahead of R(c+1).

## Fix

The element logic and the (S,T) encoding are unchanged, because a usable window exists. The window depends on the parity of the lower code of the step. You must load the S and T bits within 0.25 T to 0.75 T after the osc falling edge when the lower code is even, and after the osc rising edge when it is odd. The window opens once the reference edge has crossed c forward gates, which takes less than 0.25 T at any code, and it closes (c+2) gate delays after the opposite osc edge, which is at least 0.75 T, so the same fractions hold at every code.

A make-before-break driver, with rising S and T bits arriving at least three NAND delays ahead of falling ones, would remove the hazard at every position for both parities. It was not built, because it costs two gates and a delay for each of the 32 bits.

## Fine bits

A fine step from 127 to 128 and back at code 0 (15 unit bits and one segment bit switched together) gave no runt at any of twelve positions at tt. The shortest pulse was 43.6% of T against 46.4% for the undisturbed ring, and the pulses were undisturbed from 0 to 0.67 T after the osc falling edge. Load the fine bits in that range.

## Loading in st_retime

st_retime now loads the bits of even elements on the falling ring clock edge and those of odd elements on the rising edge, so each element changes while its own input is low, whatever the parity of the step (note "st_retime: coarse steps loaded on one ring edge"). A fine step of one unit is harmless at any position, but the fine jump of a coarse step switches about twelve segments at once, and those must not come on while osc is crossing (note "st_retime: fine units switched on during an osc edge").

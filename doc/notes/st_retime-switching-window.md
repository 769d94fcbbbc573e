# st_retime: coarse steps loaded on one ring edge

## Cause

The first st_retime loaded all 62 bits on the rising ring clock edge that ends count 4. An element of the lattice may change state only while its own input is low and the last edge has left it, and the input of element c follows osc for even c and its inverse for odd c. One fixed edge therefore suits only one parity of the lower code of a step. The fine bits also loaded on that edge, so in an upward step the fine load came off in the same half period in which the longer coarse path first applied, and that half period came out short.

The line_steps bench showed it on steps from an even lower code, with the first st_retime:

| Corner | Step | Shortest pulse, osc and ring buffer output | Run |
|---|---|---|---|
| tt | (0, 238) to (1, 45) and back, 800 MHz | 37.1%, 33.6% | with the first inj_mux output stage |
| ss_hot | (0, 255) to (1, 0) and back, 649 MHz | 35.8%, 33.3% | with the inj_mux and fine stage of that day |
| tt | (1, 229) to (2, 0) and back, 696 MHz | 47.1%, 43.1% | same, odd lower code, which the rising edge suits |
| tt | (0, 192) to (1, 30) and back, 800 MHz | 30.6%, 29.6% | with the inj_mux and fine stage used for the results below |

## Fix

The flops now load in three phases, each from its own gated clock.

| Bits | Load edge | Lands while |
|---|---|---|
| S and T of even elements, fine bits that rise | falling ring clock edge inside count 4 | osc and every even element input are low |
| S and T of odd elements | rising edge that ends count 4 | every odd element input is low |
| fine bits that fall | next falling edge, in count 5 | a half period or more after the coarse change |

A fine bit that rises is set early through two series devices on its slave node, gated by a copy of the even clock and the bit's own data, and the fine flop itself loads on the count 5 edge. The fine load therefore comes on no later than the coarse step that it offsets in a downward step and comes off at least one half period after it in an upward step. The half periods in between are long, never short.

The even and fine enables are latched while the clock is high and the odd enable while it is low. The fine enable is taken from the odd one through a latch clocked by clk itself, one stage ahead of the odd latch, to avoid a race at the falling edge. st_retime now holds 954 devices (860 before).

The results of line_steps with the present st_retime and the inj_mux and fine stage of the ring rework (note "The reworked injection path did not lock at tt") are in the table below. Each figure is the shorter of the shortest pulses on osc and on the ring buffer output (schematic, signoff sim runs of 2026-12-22 on the working tree of that time). The rework is not landed, and with the first-loop inj_mux and fine stage the row is not met (see Limit).

| Corner | Steps, up and back | Shortest pulse |
|---|---|---|
| tt | (0, 191) to (1, 30) at 800 MHz, (1, 178) to (2, 61) at 600 MHz | 46.0%, 45.6% |
| ss_hot | (0, 203) to (1, 22) at 600 MHz | 46.5% |
| ff_cold | (1, 169) to (2, 61) at 800 MHz, (2, 255) to (3, 140) at 606 MHz, (3, 146) to (4, 57) at 600 MHz | 46.4%, 46.2%, 48.0% |

## Limit

The bits land about one clock buffer delay plus one flop delay after their clock edge. With the clock taken from rclk that was 530 to 550 ps after the osc edge at tt with the inj_mux of the ring rework, and later with the first-loop inj_mux, which gave a 3.7% pulse on osc at tt at 800 MHz. A fine load switched on while osc crosses pulls it back through the threshold (note "st_retime: fine units switched on during an osc edge"). st_retime is now clocked from osc, a ring buffer delay earlier, and line_steps meets the row at every corner (note "st_retime clocked from osc"). The margin must be checked again whenever the multiplexer, the fine stage or the clock path of st_retime changes.

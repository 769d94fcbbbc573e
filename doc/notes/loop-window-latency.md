# Loop: the window closes after the ring's own edge at tt

## Cause

In the transistor loop at tt (loop bench, schematic, lock code coarse 0, fine 232, 10 ps step), the reference never replaced the ring's eighth edge. In the frame that starts at 45 ns, osc falls at 45.393 ns in count 7, sel rises at 45.822 ns, the window latch sets at 45.978 ns and gate falls at 45.989 ns. The ring's own edge leaves the lattice (ring falls) at 45.728 ns, 335 ps after osc fell and 261 ps before gate is low, so the edge passes the last return NAND before the window can hold it. The path from the osc fall to gate low takes 596 ps: 429 ps through ringbuf and div8 to sel, and 167 ps through the window latch and the gate driver in inj_mux.

At the lock point the half period is 625 ps, and it contains the lattice and the multiplexer output with the fine load on osc. The lattice share is the time the window has, so the window must close within about 330 ps at (0, 232) and within about 500 ps at any lock code at 800 MHz. Because the window opened too late in every frame, the ring ran free at 1273 ps (fine 232). The detector then toggled with the beat between ring and reference, the lock detector saw the sign changes it needs, and the logic set lock without one injected edge.

## Fix

None is in place yet. The sel path in div8 and the window path in inj_mux must together take less than the lattice delay at the lock code, with margin for ss_hot. A window requested from the rising edge of count 7 instead of its falling edge gives half a period more. The loop bench does not take the logic's lock for a pass: it also requires a ring edge at a fixed delay after every reference edge after lock, so this case reports locked = 0.

At (0, 232) osc also does not reach the rails: after 50 ns it swings only from 0.47 to 1.11 V, because the multiplexer output NAND drives the whole fine load at nearly the top of the fine range within one 636 ps half period. A lock code at coarse 1 with a lower fine code would give osc its full swing and add about one coarse step (167 ps) to the lattice delay, which alone still leaves the window about 100 ps late.

# Duty bench: ring buffer mismatch

## Cause

The duty bench prints the duty at osc (`ring_duty_pct`), at the ring buffer output (`ringbuf_duty_pct`) and at clk_out. With ten mismatch samples a corner (signoff sim, schematic, with the inj_mux and fine stage of the ring rework in the note "The reworked injection path did not lock at tt") the ring buffer moved the duty by far more than the ring or the outbuf did:

| Corner | osc (%) | ring buffer shift (points) | clk_out (%) |
|---|---|---|---|
| tt | 43.4 to 47.5 | -0.6 to +9.5 | 44.2 to 53.1 |
| ss_hot | 48.2 to 51.6 | -4.6 to +4.6 | 44.4 to 52.5 |

clk_out fell below the specification's 45% in two samples at tt and one at ss_hot. The outbuf moved the duty by a further -1.4 to +0.3 points at ss_hot.

The ring buffer input is a minimum inverter (0.42 um nmos, 0.84 um pmos) on osc, whose edges are slow because osc carries the fine load. At the 800 MHz code at ss_hot, osc swings only 0.12 to 1.60 V with a 20 to 80% rise of 262 ps, so a small threshold offset of that inverter becomes a large shift of both edges in opposite directions. Without mismatch the ring buffer also shifts the duty by +4.6 points at tt (45.2% at osc, 49.8% at its output, duty bench at tt without a seed, in the run that checked the outbuf fault, which changes neither the ring buffer nor its load).

## Status

The input inverter keeps this size, because its gate is on osc and sets the lock codes, but its nmos is now a low-Vt device, and the output nmos is 1.89 um (note "Duty: the ring buffer with slow transistors at -40 °C"). Earlier, a scratch run of the duty bench at ss_hot with the ring buffer widened four times at its input (0.84 um pmos, 0.42 um nmos to 3.36 um and 1.68 um) and twice at its output (3.36 um and 1.68 um to 6.72 um and 3.36 um), with the headers of samples 1, 4 and 5, gave a ring buffer shift of +1.8 to +2.1 points and clk_out at 51.4 to 52.0%. These are different mismatch draws from the ones above, because the netlist changed, and three samples are not a sign-off. A larger input also adds load to osc, so line_tuning and the window bench must be rerun after such a change.

# st_retime: fine units switched on during an osc edge

## Cause

In the first three-phase cut, with the first inj_mux output stage, the fine bits that rise were set by the even clock and reached the fine stage 650 to 700 ps after the osc falling edge. At 800 MHz that is just after the next osc rising edge. In the downward step from (1, 45) to (0, 238) at tt, twelve segments came on while osc was still rising. Their discharged nmos capacitors pulled osc back through 0.9 V, and the line_steps bench saw a 70 ps high pulse followed by a 1 ps low pulse on osc (0.1% of the period), while the ring buffer output kept 42.9%.

A fine unit that is switched off only changes the rate of the next edge, but a unit switched on shares charge with osc. During an edge that charge decides which side of the threshold osc is on.

## Fix

The set pulse now comes from its own driver on the even clock gate, and the ring clock inside st_retime takes one stage fewer to the even and fine gates, so the even bits and the rising fine bits land while osc is still low. With the inj_mux of the ring rework, whose stronger output stage also shortens the ring buffer delay, the bits landed 530 to 550 ps after the osc falling edge at tt, and line_steps found no runt in the band at tt and ss_hot. The rework is not landed (note "The reworked injection path did not lock at tt"), and with the first-loop inj_mux the hazard is back: line_steps gives a 3.7% pulse on osc at tt on the step from (0, 238) to (1, 45) at 800 MHz. st_retime is now clocked from osc, which moves the load edge earlier by about a ring buffer delay, and line_steps finds no runt at any corner (note "st_retime clocked from osc").

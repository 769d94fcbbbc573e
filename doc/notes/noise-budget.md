# Random jitter budget

ngspice has no periodic noise analysis, and its devices are silent in a transient. The noise bench (bench/noise.py, sign-off bench `noise`) therefore estimates the random jitter of clk_out from two simulated parts: the impulse sensitivity of each switching node, and the noise current of the devices on that node at the bias points of the cycle. The figure `rj_ps` is that estimate. It is never the jitter of a noiseless transient.

## How the estimate is made

The bench simulates refbuf, the ring (dcdl and inj_mux), ringbuf, outbuf with its 0.5 pF load and bbpd, with the loads of div8, st_retime and the logic as capacitors. The reference comes from a 1.8 V source with 300 ps edges through 100 Ω, and the control bits and run come through kit inverters. Every block is read from the netlist that signoff gives, so the bench follows whatever sizes the blocks have.

1. The ring runs open at coarse codes 0 to 4 with fine 0. The bench takes the highest coarse code that reaches 1250 ps, as the loop does, and interpolates the fine code in period from four fine codes.
2. A first run at that code gives the waveform of every studied node. For each node, the bench finds where it is off both rails and places kicks over those windows. The ring nodes (osc, the lattice nodes of the path and the return NAND3 output) share 28 kicks, with at least 4 a node. Each node of ringbuf and outbuf that switches on a rising osc edge, and each node of refbuf that switches on a rising reference edge, gets 3.
3. A bias-point deck forces every studied node to its voltage at each kick's instant and takes the noise current into the kicked node from `.noise`, from 1 kHz to 10 GHz. The white level is the lowest density above 100 MHz, and the rest is flicker. An AC run at each node's crossing gives its capacitance, which sets the kick charge (0.5% of C·vdd on the ring, 2% on the buffers).
4. One transient repeats the first run with every kick in place. Ring kicks are two periods apart, and the phase step of each is fitted from the osc edges. Buffer kicks are read as the change in delay of the edge they hit, against the mean of four edges without a kick.
5. Each sample gives a sensitivity h (s/C). White noise adds h²·S/2 over the time each sample stands for. Flicker adds in amplitude within one edge of one node, because the same devices drive it, and in power between edges and nodes.

## Combination with injection

Every eighth ring edge is replaced by the reference edge, so the ring's phase error is cleared once a frame. Each source is a sequence at the 800 MHz edge rate that reaches clk_out through its own frame filter, and the filter repeats every 8 edges, so the bench folds each source from all 8 harmonics of the frame rate. It then integrates the time-averaged phase noise from 10 kHz to 50 MHz.

| Source | What it contains | Frame filter |
|---|---|---|
| ring | every ring node over a whole period | edge n of a frame carries the sum of n periods |
| refbuf | refbuf nodes on the rising reference edge | held for the whole frame |
| multiplexer | the return NAND3 fall and the osc rise, taken from the ring kicks | held for the whole frame |
| detector | two more return NAND3 falls, for the tap copy and the reference NAND3 copy | edge n moves by n/8 of the tracked error, low-passed at f_ref/10 |
| outbuf | ringbuf and outbuf nodes on the rising edge | every edge on its own |

## Limits of the estimate

- The reference path of the multiplexer and both detector inputs are not kicked. They are taken as copies of the lattice return NAND3 with the same load, which the designs of inj_mux and bbpd require. The inverters and the latch of the detector are not in the estimate.
- A sensitivity is taken as zero where its node sits on a rail. The kicks in the window ends show how small it is there.
- The loop is taken as a first-order low-pass at the largest tracking bandwidth that the specification allows. Its bang-bang dither is deterministic jitter and is not counted here.
- The reference source, the supply and the substrate are noiseless.
- The ring kicks shift the ring's phase by up to about 20 ps over the run. The bench reads each kick's actual phase and moves its noise to that phase along the bias points of its node.

## Results

Each row is one run of the noise bench through `signoff sim` on 2026-12-22 (schematic, blocks as they stood in the working tree that day). The tt row comes from the version before the last trim, with 32 ring kicks. The figures are rms jitter in ps from 10 kHz to 50 MHz. The specification's limit is 8 ps at ss_hot (6 ps stretch), and the architecture allocates 3.9 ps.

| Corner | Ring code | rj_ps | ring | refbuf | multiplexer | detector | outbuf |
|---|---|---|---|---|---|---|---|
| ss_hot | (0, 60) | 1.21 | 1.16 | 0.11 | 0.21 | 0.03 | 0.24 |
| tt | (1, 30) | 0.84 | 0.81 | 0.11 | 0.12 | 0.02 | 0.12 |
| ff_cold | (2, 60) | 0.91 | 0.90 | 0.08 | 0.08 | 0.02 | 0.10 |

The ring is over 90% of the variance at every corner. At ss_hot its flicker noise sets the phase noise below about 2 MHz and its white noise, accumulated over at most eight periods, above. Of its 1.16 ps, 1.00 ps comes from white noise and 0.60 ps from flicker. The bench took 7.9 minutes of CPU at ss_hot, 7.6 at tt and 9.4 at ff_cold, on a machine shared with other simulations. The limit row is held at ss_hot only.

`doc/phase_noise.png` shows the phase noise by source from the ss_hot run. To redraw it, run `make noise-plot`, which runs the bench at ss_hot through signoff and plots the `budget.json` that the run leaves in its folder. The same folder holds `kicks.csv` with the sensitivity and white noise of every kick.

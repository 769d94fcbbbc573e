# Delay of the line alone (line_delay)

## The bench

line_delay measures the delay line dcdl on its own, from `in` to `out`, at every coarse code at fine 0 and fine 255. It is the bench of the row line_overlap in the analog configuration of the drawn line, signoff/dcdl.toml, and it is a plain ngspice deck (bench/line_delay.sp). You run it at one corner from the worktree root:

```
signoff sim signoff/dcdl.toml line_delay --corner tt --schematic --out build/ldelay-tt
```

Until build/layout/dcdl.gds exists, you need `--schematic`. Once the layout is extracted, the same command without it runs the deck on the extracted line.

The line sits in the deck as it sits in the ring:

| Port | In the deck | In the ring |
|---|---|---|
| in | a kit sky130_fd_sc_hd__inv_4 driven by a 50 ps pulse, with 25 um of wire | osc, from the multiplexer's output NAND2 |
| out | the multiplexer's output NAND2 (inj_mux_out_nand2) with its reference input high, a ring buffer on its output, and 15 um of wire | ring, into the same NAND2 |
| tap | the detector bbpd with its clock low, and 20 um of wire | tap, into bbpd and inj_mux |
| gate | held high by a kit inverter | high except in the injection window |
| s, t, f | kit inverters, as in the other benches | st_retime |

inv_4 has 4 um of pmos and 2.6 um of nmos, close to the output NAND2's 4.2 um pmos and its two 2.1 um nmos stacks. The code bits follow the lattice: elements below the coarse code pass forward, the code's own element turns and the next one is held past the turn. The fine bits are thermometer coded, 15 single units and 15 segments of 16.

Each of the 32 runs raises `in` once and lowers it once. The delay of a run is the mean of the rising and the falling delay, both taken at half the supply. The input is held until `out` has settled, from the slowest edges seen in the runs before, and the bench stops if `out` crosses mid-rail less than 0.2 ns before `in` falls. The time step is capped at 10 ps, as in the loop bench.

The deck prints these figures:

| Figure | Meaning |
|---|---|
| overlap_min_pct | least of (delay(c, 255) - delay(c+1, 0)) over the larger fine range of c and c+1, in %, over the 15 pairs |
| overlap_min_coarse | c of the pair where it falls |
| delay_min_ps, delay_max_ps | delay at (0, 0) and at (15, 255) |
| in_high_min_pct, in_low_max_pct, out_high_min_pct, out_low_max_pct | worst levels that `in` and `out` reach over the 32 runs, in % of the supply |
| overlap_driven_min_pct | the same overlap with the delay taken from the inverter's input, so that the inverter's delay into the fine loads on `in` is counted |

The bench stops with an error if `in` or `out` ends more than 5% short of either rail in any run, because such a delay cannot be trusted. overlap_driven_min_pct gates nothing. It is there to explain overlap_min_pct (see below).

## Figures on the schematic

These runs were made with `signoff sim` on the schematic at commit 6f5e483 of branch ldelay7 on 2026-12-23, with ss_hot and ff_cold side by side. The schematic still carries the estimated wire loads of the line (the ccw_ capacitors of coarse_line and fine_stage), not drawn wires.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| overlap_min_pct | 0.37% | -11.11% | 9.56% |
| overlap_min_coarse | 2 | 2 | 2 |
| delay_min_ps, code (0, 0) | 324.4 ps | 445.2 ps | 241.4 ps |
| delay_max_ps, code (15, 255) | 2354.9 ps | 3265.1 ps | 1729.2 ps |
| in_high_min_pct / in_low_max_pct | 102.8 / 0.0% | 102.8 / 0.0% | 102.4 / 0.0% |
| out_high_min_pct / out_low_max_pct | 98.9 / 0.0% | 98.7 / 0.0% | 99.1 / 0.0% |
| overlap_driven_min_pct | 50.2% | 44.0% | 57.2% |
| ngspice run time | 121 s | 135 s | 101 s |
| run folder | build/ldelay-tt | build/ldelay-ss_hot | build/ldelay-ff_cold |

`in` swings a little above the supply because the fast edge at the inverter's input couples through to its output. Every pair but the first overlaps by about the same amount at each corner (0.4 to 2.2% at tt, -11.1 to -8.5% at ss_hot, 9.6 to 10.7% at ff_cold), and pair (0, 1) overlaps by 77 to 79%, because the step from coarse 0 to coarse 1 is only about a quarter of the later steps (33.1 against 133.2 ps at tt). line_overlap, with its 25%, is missed at every corner on the schematic. No run on the extracted line has been made, because the layout is not there yet.

## Why the line alone shows so little overlap

Most of the fine load sits on `in` (osc in the ring): 12 of the 15 single units and 10 of the 16 units of every segment. In the ring, the multiplexer's output NAND2 charges this load, so its delay comes before the mid-rail crossing of `in` and lies outside a delay measured from `in`. From `in` to `out`, only the share on `out` and the slower `in` edge remain. At tt and code 2, that fine range is 134.5 ps against a coarse step of 134.0 ps, so neighbouring codes barely meet, and at ss_hot they leave a gap.

With the driving gate's delay counted (overlap_driven_min_pct), the least overlap is 44.0 to 57.2%, in line with coarse_overlap of the ring over the band codes (line_tuning, schematic, CI run of cc5091a), 43.7, 35.6 and 50.1% at tt, ss_hot and ff_cold. The line therefore overlaps well in the ring. The figure as defined for the line alone cannot reach 25% while the fine loads are split this way. Two ways out remain for the project to decide:

- Take the line's delay from the input of its driver, so that the share on osc is counted as it is in the ring. This is a change of the row's figure, not of the line.
- Move fine load from osc to ring. The ring share is kept light so that the return NAND3 can pull ring low after an injected osc rise before x0 turns it back, so this costs injection margin at coarse 0 and must be checked with the loop at every corner.

Neither was done here. The bench prints the figure as it is defined, and the row stays missed.

## Attempts

| Attempt | Change | overlap_min_pct at tt | Where |
|---|---|---|---|
| 1 | first form, input held 1 ns plus 0.35 ns a code, step capped at 5 ps, plain ngspice with the kit's tt models | 0.96% at pair 2, 6 min 5 s | not kept |
| 2 | input held from the edges seen so far, step capped at 10 ps, through `signoff sim` | 0.37% at pair 2, 121 s | build/ldelay-tt |

The first form held the input too briefly at (0, 255), where `out` reached only 76.8% of the supply before `in` fell, so its worst level and its falling delay at that code were wrong. At tt a 5 ps step cap moved the delays at (2, 255) and (15, 255) by 2.4 ps at most against 10 ps.

## Status

The configuration, the bench and the schematic runs above are in place. What is still open:

- No run on the extracted line, because build/layout/dcdl.gds does not exist yet.
- line_overlap is missed on the schematic at every corner, for the reason above.

CI runs `signoff run` on signoff/dcdl.toml with the other configurations. Until the layout exists, its drc, lvs and pex checks and both line_overlap items stand on the pending list, and `signoff run` was not run on this configuration here.

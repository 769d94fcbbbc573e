# Delay of the line alone (line_delay)

## The bench

line_delay measures the delay line dcdl on its own, from the input of the inverter that drives `in` to `out`, at every coarse code at fine 0 and fine 255. It is the bench of the row line_overlap in the analog configuration of the drawn line, signoff/dcdl.toml, and it is a plain ngspice deck (bench/line_delay.sp). You run it at one corner from the worktree root:

```
signoff sim signoff/dcdl.toml line_delay --corner tt --schematic --out build/ldelay-tt
```

Without `--schematic` the deck runs on the line extracted from build/layout/dcdl.gds, which `make layout` builds.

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
| overlap_min_pct | least of (delay(c, 255) - delay(c+1, 0)) over the larger fine range of c and c+1, in %, over the 15 pairs, with the delay taken from the driving inverter's input |
| overlap_min_coarse | c of the pair where it falls |
| delay_min_ps, delay_max_ps | delay at (0, 0) and at (15, 255) |
| in_high_min_pct, in_low_max_pct, out_high_min_pct, out_low_max_pct | worst levels that `in` and `out` reach over the 32 runs, in % of the supply |
| overlap_from_in_min_pct | the same overlap with the delay taken from `in`, which leaves out the fine loads on `in` |

The bench stops with an error if `in` or `out` ends more than 5% short of either rail in any run, because such a delay cannot be trusted. overlap_from_in_min_pct gates nothing.

## Figures of the extracted line

`signoff run signoff/dcdl.toml` on the drawn line of commit fd994d4 (2026-12-23, extracted layout, capacitance only) passes DRC, LVS and line_overlap:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| overlap_min_pct (line_overlap) | 42.6% | 38.8% | 47.6% |
| overlap_min_coarse | 1 | 2 | 1 |
| delay_min_ps, code (0, 0) | 486.3 ps | 650.0 ps | 376.3 ps |
| delay_max_ps, code (15, 255) | 3368.3 ps | 4509.5 ps | 2577.2 ps |
| out_high_min_pct | 98.4% | 98.2% | 98.6% |
| overlap_from_in_min_pct | -13.7% | -20.4% | -9.5% |

## Figures on the schematic, delay from in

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

`in` swings a little above the supply because the fast edge at the inverter's input couples through to its output. Every pair but the first overlaps by about the same amount at each corner (0.4 to 2.2% at tt, -11.1 to -8.5% at ss_hot, 9.6 to 10.7% at ff_cold), and pair (0, 1) overlaps by 77 to 79%, because the step from coarse 0 to coarse 1 is only about a quarter of the later steps (33.1 against 133.2 ps at tt). Taken from `in`, the overlap misses the 25% of line_overlap at every corner, which led to the definition below.

## Why the delay counts from the driver's input

Most of the fine load sits on `in` (osc in the ring): 12 of the 15 single units and 10 of the 16 units of every segment. In the ring, the multiplexer's output NAND2 charges this load, so its delay comes before the mid-rail crossing of `in` and lies outside a delay measured from `in`. The first form of the bench measured from `in` and gave the figures above, where neighbouring codes barely meet. The load on `in` belongs to the line, so the bench now takes the delay from the input of the inverter that drives it, as the ring sees it. On the schematic with estimated wires that gives 50.2, 44.0 and 57.2% at tt, ss_hot and ff_cold (runs of commit 6f5e483, then printed as overlap_driven_min_pct), in line with coarse_overlap of the ring (43.7, 35.6 and 50.1%, CI run of commit cc5091a).

## Attempts

| Attempt | Change | overlap_min_pct at tt | Where |
|---|---|---|---|
| 1 | first form, input held 1 ns plus 0.35 ns a code, step capped at 5 ps, plain ngspice with the kit's tt models | 0.96% at pair 2, 6 min 5 s | not kept |
| 2 | input held from the edges seen so far, step capped at 10 ps, through `signoff sim` | 0.37% at pair 2, 121 s | build/ldelay-tt |

The first form held the input too briefly at (0, 255), where `out` reached only 76.8% of the supply before `in` fell, so its worst level and its falling delay at that code were wrong. At tt a 5 ps step cap moved the delays at (2, 255) and (15, 255) by 2.4 ps at most against 10 ps.

## Status

The bench runs in CI on the extracted line through signoff/dcdl.toml, and line_overlap is met at every corner there.

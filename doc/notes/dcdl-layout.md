# Delay line layout

The delay line dcdl is drawn by `layout/dcdl.tcl`, a Magic script run in the sky130A technology. Every transistor is a single-finger device from the kit's own generators (`magic::gencell_makecell` on the `sky130::` device procedures), one generated cell for each size, and every wire is a straight rectangle drawn by the script. `make layout` writes `build/layout/dcdl.gds`, and the drawn wire lengths in `build/layout/dcdl-wires.txt`. The schematic files of coarse_line and fine_stage carry no estimated wire loads, because the extraction carries the drawn wires. `make layout-drc` runs Magic's full DRC on the cell, and `make layout-png` redraws `doc/dcdl_layout.png` from the GDS with `scripts/plot_layout.py`. The GDS is not committed.

The line has 432 transistors, as in the schematic. The cell measures 213.4 um by 16.57 um, 3536 um2 (signoff figure dcdl.area_um2 = 3536.0, `signoff run signoff/dcdl.toml` of 2026-12-24 at commit ae3f812). Before the x0-input pmos of the NAND3 pair was widened it measured 213.4 um by 15.31 um, 3267.2 um2.

## Floorplan

From left to right the cell holds the fine array at the line entry, the return NAND3 pair, and one row of the 16 coarse elements.

The coarse row runs from x = 54.6 um to the right edge, with its vss rail at y = 0 and its vdd rail at y = 3.195 um. Each lattice NAND2 is a 2 um cell of four transistors with separate diffusions: pmos vdd|a|y y|b|vdd over nmos mid|a|y mid|b|vss, so that a is next to the output. The pmos and the nmos of each input share one gate contact in the 0.6 um channel between them, which keeps the gate wiring of an input to one contact and its pad. Only the rail contacts carry m1: the output and the series node are joined on li. Elements 2 to 15 are 10 um wide and hold, in order, the dummy on r, the turn gate, the dummy on x, the return gate (mirrored) and the forward gate. Element 0 has only its turn and forward gates (4 um). In element 1 the wide return NAND2 is drawn as two lattice NAND2 in parallel with their series nodes joined on li, and there is no dummy on r1. Two dummies load a16 after element 15.

The nets between cells run on four m3 tracks over the row, 1 um apart so that the chains couple little:

| Track | y (um) | Nets |
|---|---|---|
| 0 | 0.90 | in, a1 to a16 (forward chain) |
| 1 | 1.90 | tap, x0 to x15 |
| 2 | 2.90 | out, r2 to r15 (return chain) |
| 3 | 3.90 | r1 |

Each pin is a via from its m1 pad to m2 and an m2 stub up or down to a via on its track. The vias of two nets on one track are at least 0.64 um apart.

The NAND3 pair stands in a column at x = 49 um (tap) and 52 um (out), 3 um pitch, with its low-Vt nmos 6.3 um tall between y = -6.125 and 0.175 um and its pmos above the tracks. The pmos of input b (x0) is 3.78 um tall and the other two are 2.52 um, so each pmos has its own source strap to the rail, and the strap that joins the three drains runs above the tallest. The column and the fine array share rails at y = -6.665 um (vss) and 9.05 um (vdd), which are joined to the row rails by m1 straps at x = 54.6 um. The wide pmos sets the height of the whole cell, because the vdd rail runs over the fine array as well.

The fine array sits at the left edge, next to where the multiplexer would drive osc. It is 45 um long and has three rows: osc on top (12 units of 0.5 um and the 15 segments of ten units), then ring and tap (the three units of 0.42 um and the 15 segments of six units). Each row has its node bus on m1 below the transistors and a vdd line on m1 above, for the gates of the load devices. The bit lines f0 to f29 run on m2 from the switch gates to the top edge of the array. The open diffusions of a segment carry no m1 and are joined on li under the transistors, because their coupling to the node bus stays when the switch is off and takes away from the fine range. The node buses rise on m1 at x = 46.5 (in), 47.0 (out) and 47.5 um (tap) to their tracks.

Every port is labelled on metal in the top cell:

| Ports | Layer | Place |
|---|---|---|
| in | m1 | left end of the osc bus, x = 1.27 um, y = 1.17 um |
| out, tap | m3 | their tracks at x = 47.5 and 48.0 um |
| gate | m1 | c input strip of the out NAND3, x = 54.0 um, y = 0.48 um |
| s0 to s15, t0 to t15 | m1 | b gate pad of each turn and forward gate, y = 1.555 um |
| f0 to f29 | m2 | top end of each bit line, y = 8.55 um |
| vdd, vss | m1 | rails of the array, x = 1 um |

## Drawn wire lengths against the estimates

The schematic's ccw_ capacitors estimate each wire at 0.2 fF per um of length. The drawn lengths below are the m3 track, the m2 stubs and, for the node buses, the m1 bus and riser, as counted by the script. The capacitance is the total on the net in the netlist extracted by Magic (`signoff extract`, build/extracted/dcdl.spice, layout of commit 17be899), with its coupling to other nets counted as if to ground. It holds the wiring inside the cells as well (gate pads, drain straps, li), which the estimate leaves out.

| Net | Estimate | Drawn | Extracted |
|---|---|---|---|
| next (a2 to a15) | 6 um, 1.2 fF | 12.1 um (9.4 m3, 2.7 m2) | 3.15 fF |
| a1 | 6 um, 1.2 fF | 12.1 um | 3.13 fF |
| a16 (end dummies) | none | 6.1 um | 2.14 fF |
| x (x2 to x15) | 3 um, 0.6 fF | 4.5 um | 2.25 fF |
| x1 | 3 um, 0.6 fF | 6.8 um | 3.02 fF |
| x0 | 5 um, 1.0 fF | 7.0 um | 4.82 fF |
| r (r3 to r15) | 6 um, 1.2 fF | 12.7 um | 3.30 fF |
| r2 | 6 um, 1.2 fF | 16.0 um | 4.33 fF |
| r1 | 8 um, 1.6 fF | 21.1 um | 6.92 fF |
| osc (in) | 40 um, 8 fF | 75.2 um (45 m1 bus) | 20.8 fF |
| ring (out) | 40 um, 8 fF | 56.1 um (34 m1 bus) | 18.6 fF |
| tap | 15 um, 3 fF | 55.3 um (34 m1 bus) | 13.7 fF |

The element wires are twice the estimated length, because five 2 um NAND2 cells set the element pitch at 10 um, and their capacitance is between two and a half and four times the estimate. About 1.2 fF of each element node is the wiring inside the cells (an output and two input pads), so no track length would bring a node down to 1.2 fF. The fine array's buses add to osc and ring, which lowers the frequency of code (0, 0) but not the overlap. The drawn fine array also adds load to the switched units, which widens the fine range, as the next section shows.

## Line figures of the extracted layout

To see what the drawn wires do to the line before the line_delay bench exists, line_tuning was run at ss_hot on the netlist extracted from this layout. The run used a copy of the tracked tree whose sign-off configuration gives dcdl the layout, the ccw_-free schematic copies and its port order (`signoff sim signoff/aramdll.toml line_tuning --corner ss_hot -j 1`, build/line-extracted2 for the layout of commit d60e042, build/line-extracted for commit 068f892). inj_mux and ringbuf stay schematic.

The bench stopped in both runs with "code (1, 0): only 3 rising edges after 2.28 ns". Its run length comes from a period guess that is meant to be slower than ss_hot at every code (1.52 ns at code 1), and the extracted line runs at 1.57 ns there. The figures below were therefore read from the waveforms that the runs left (codes_*.txt), with the last three periods of each code and the bench's own line_figures function. The same reading of the CI waveforms at ss_hot gives the CI figures exactly (35.6% and 996.3 MHz).

| Figure at ss_hot | Schematic, estimated wires (CI) | Schematic, wires doubled | Extracted, 068f892 | Extracted, d60e042 |
|---|---|---|---|---|
| coarse_overlap, overlap_min_pct | 35.6% | 24.1% | 24.3% | 26.9% |
| code (0, 0) | 996.3 MHz | 885.9 MHz | 834.8 MHz | 844.4 MHz |
| range_low, f_min_mhz | 142.1 MHz | 120.7 MHz | 107.0 MHz | 106.8 MHz |
| coarse step, code 1 to 2 | 379 ps | 455 ps | 519 ps | 519 ps |
| fine range at code 1 | 594 ps | 602 ps | 687 ps | 712 ps |

At tt and ff_cold the same configuration ran the bench to its end on the layout of commit d60e042 (build/line-extracted2/signoff-tt and signoff-ff_cold): coarse_overlap 32.3% and 34.9%, code (0, 0) 1153.2 MHz and 1577.5 MHz, range_low 143.1 MHz and 188.8 MHz, coarse step 292.7 ps and 295.3 ps.

In each ss_hot run the least overlap is between codes 1 and 2. The drawn line keeps the specification's 25% at ss_hot by 1.9 points, and code (0, 0) stays above 800 MHz. Keeping m1 off the open diffusions of the fine segments (commit d60e042) lowered the coupling of each segment to its node when off and raised the overlap from 24.3% to 26.9%. These are figures of the extracted layout, at ss_hot read outside the bench. The final commit 17be899 lowers every element node by a further 0.35 to 0.6 fF and was not run through line_tuning. The line_delay bench decides.

## Checks

The final checks ran on commit 17be899 with a scratch configuration (build/layout/dcdl-check.toml, not committed) that includes an unchanged copy of the locked dcdl limits and lists the layout, the three schematic copies without ccw_ lines and the port order of dcdl.

| Check | Result | Run |
|---|---|---|
| Magic drc(full) | 0 errors | `make layout-drc`, build/layout/drc.log |
| signoff drc (KLayout deck and Magic) | pass, no violation | `signoff run build/layout/dcdl-check.toml --only drc,lvs,pex`, build/signoff/dcdl-check |
| signoff lvs | pass, 432 devices and 68 ports match, port order as configured | same run |
| signoff pex (c) | pass, 343.4 fF of wiring | same run, build/signoff/dcdl-check/netlists/dcdl.spice |

Density, antenna, LEF and the spec group were not run.

After the x0-input pmos of the NAND3 pair was widened to 3.78 um (commit ae3f812), `make layout-drc` gave 0 errors and `signoff run signoff/dcdl.toml -j 2 --out build/signoff/dcdl-duty` (2026-12-24, 3 min 21 s wall, 5 min 16 s of CPU) passed every check: DRC with no violation, LVS with 432 devices and 68 ports matching in the configured order, extraction with 348.5 fF of wiring, line_overlap 42.5, 38.8 and 47.6% at tt, ss_hot and ff_cold, and the planted fault dcdl-st-swap caught by LVS (a1 and x0 wired differently). The spec group of that configuration would fail, because the line_delay bench is not written yet.

## Attempts

Each attempt was checked with `make layout-drc` and the signoff run above, in the same folders, which every run empties. The node figures are the extracted capacitance of a8, x8 and r8.

| Commit | Change | Failures met and fixes | a8 / x8 / r8 |
|---|---|---|---|
| bae753d | first drawing: tall channel per cell with li and m1 gate strips, four m2 tracks in the channel | Magic DRC: via1 drawn at cut size instead of Magic's 0.26 um contact area (1105 errors), n-tap 0.1 um inside the well edge (diff/tap.10), 1.0 um well gap between the NAND3 column and the row (nwell.2a). Fixed by drawing the via area, insetting the tap strips 0.3 um and joining the wells. Then DRC and LVS passed. | 5.18 / 4.08 / 4.99 fF |
| 842a6a5 | three tracks, out over the NAND3 pmos, r1 on the return track | none | 4.76 / 3.68 / 4.61 fF |
| 78687b3 | one gate contact shared by pmos and nmos, tracks on m3, pmos drawn without their own well | 870 Magic DRC errors: mcon enclosure of the gate pads (met1.5, fixed by a 0.06 um overlap on both sides), a 0.05 um neck where the output met the nmos drain (met1.1, fixed by overlapping them 0.3 um), gate pads under 0.083 um2 (met1.6, fixed by widening the b pad), the fine switch pad split from its via (met1.4), and one well corner at the column edge (nwell.1, fixed by extending the column well 0.5 um) | 4.03 / 2.85 / 3.95 fF |
| 068f892 | tracks 1 um apart, x between the forward and return chains | m2 notches between close via pads (met2.2, fixed by a full-width stub) and the column well 0.37 um from the row well (nwell.2a and, at the same corner, hvi.5 in Magic, fixed by starting the column well at the row well's bottom) | 3.59 / 2.60 / 3.72 fF |
| d60e042 | fine segments: no m1 on the open diffusions, joined on li, node bus 0.62 um below the transistors | an m1 notch between the in riser's via pad and the osc bus (met1.2), fixed by a riser as wide as the pad | 3.59 / 2.60 / 3.72 fF, osc 23.9 to 20.9 fF, coupling of osc to each open node of a segment 0.73 to 0.37 fF |
| 17be899 | lattice NAND2 output and series node on li, the kit's m1 drain bars left off except on the rail contacts | li notches of 0.03 um where the new li met the drain contacts (li.3, 474 in Magic), fixed by overlapping the contact li | 3.15 / 2.25 / 3.30 fF |

## Planted fault

`tests/faults/dcdl-st-swap.patch` exchanges the labels s0 and t0 of element 0 in the script. It was applied to a copy of the tracked tree at commit bebf196 (build/fault-dcdl-st-swap/patched), and an unpatched copy was run beside it (build/fault-dcdl-st-swap/clean). In each copy `make layout` was followed by `signoff run build/layout/dcdl-check.toml --only drc,lvs` with the scratch configuration above. The clean copy passed DRC and LVS. The patched copy passed DRC and failed LVS: "nets wired differently in the layout ... in the schematic: xcoarse/a1, xcoarse/x0". The runs are in build/signoff/dcdl-check of each copy. The [[fault]] entry is not written.

## Status

Done: the script, `make layout`, `make layout-drc` and `make layout-png`, DRC clean in the KLayout deck and in Magic's full rules, LVS match, extraction with capacitance only, the plot and the planted fault with its run.

Not done:

- The line_overlap figure of the line_delay bench is not known; that bench is written elsewhere. The margin read from line_tuning on the extracted line (commit d60e042) is 1.9 points at ss_hot.
- line_tuning cannot measure the extracted line as it stands, because its period guess (GUESS_BASE, GUESS_PER_CODE) is shorter than the extracted line's periods at ss_hot. The bench was not changed.
- The element pitch could shrink if neighbouring cells shared their source diffusions, which the gate pads and via stubs of the present cell do not leave room for.
- The ports s, t, in and gate sit on m1 inside the cell, not on its edge, and no LEF, fill or density check exists.
- The wide return of element 1 is extracted as two 0.84 um and two 0.65 um devices in parallel, not one device of twice the width, so its simulation uses the lattice size bin.

# Model fit: ngspice time

## Cause

The model bench's fit took 546, 583 and 570 s of ngspice at tt, ss_hot and ff_cold in the clean-clone CI run of de66b0f, and CI makes it seven times. Two detector sweeps took half of it (125 to 192 s each). They ran at a 4 ps time step, which ngspice held at every point of the free-running ring, and the coarse sweep took 18 reference edges to cover a whole ring period in sixteenths, of which only the 9 or 10 within 0.3 of a period of the reference edge count. The fine sweep then took 20 edges in 5 ps steps to cover the coarse sweep's 78 ps. The open ring's ends took 87 to 134 s, with coarse 15 fine 0 alone a sixth of it.

## Fix

- The detector sweeps use the 10 ps time step of the restart and open-ring runs. On the deck of the CI run's first sweep at tt this moved the ring period by 0.25 ps and cut the run from 136 to 45 s. The skews are taken from the same run's tap falls, so the drift of the ring's phase does not enter the threshold. A 20 ps step moved the ring period by 1.1 ps and was not taken.
- Three passes replace the two: eighths of a ring period over 10 edges, then 20 ps steps over 9 edges and 5 ps steps over 10 edges, each centred on the threshold of the one before. The threshold keeps its 5 ps resolution.
- The open ring's ends are measured at fine 0 of coarse 0, 1, 2, 4 and 8 and fine 255 of coarse 0, 1, 2 and 4. Coarse 3 is interpolated, and the codes above 8, which only the search passes through, take the base step between coarse 4 and 8 and the span of coarse 4.

A reference edge every ring period and a step instead of every two was tried and dropped. At tt and ff_cold the threshold moved by 1.9 and 1.3 ps, but at ss_hot the fine sweeps missed twice and the five sweeps took 65 s.

The fit now also measures the detector, the injection and the restart frame at the search's coarse code (the note Model: relock agreement with the transistor loop). At tt that adds an open-ring shape run at coarse 1. The restart run now gives the buffer and divider delays, the window's hold and the first estimate from which the search's code is found.

## Runs

The model bench was run with `signoff sim signoff/aramdll.toml model --corner CORNER` at commit f1425f2 of branch model-19 and at 8b8a62f (the start of the branch, copied out), on 2026-12-24 on the shared 8-core host (load average 3 to 5), with the extracted line and every other block schematic. The CI run of de66b0f ran on a fully loaded host, so its times are longer for the same decks.

| ngspice time of the fit | tt | ss_hot | ff_cold |
|---|---|---|---|
| CI run of de66b0f | 546 s | 583 s | 570 s |
| 8b8a62f, this host | 307 s | 344 s | 303 s |
| f1425f2, this host | 202 s | 197 s | 174 s |
| open ring ends, 8b8a62f and f1425f2 | 64 and 38 s | 83 and 54 s | 65 and 37 s |
| detector sweeps, 8b8a62f and f1425f2 | 151 and 58 s | 151 and 50 s | 134 and 49 s |

At tt the fit adds the shape run at coarse 1 (22 s). The figures that the fit moves, CI run against f1425f2:

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| detector_offset_ps | 20.7 to 47.8 | 67.3 to 69.9 | 25.7 to 25.2 |
| detector_delay_ps | 283.5 to 287.4 | 429.4 to 408.2 | 198.0 to 222.7 |
| inject_delay_ps | 319.1 to 235.9 | 301.7 to 301.7 | 183.4 to 183.4 |
| inject_stretch_ps | 0.0 to -19.7 | -30.4 to -30.4 | -13.6 to -13.6 |
| tap_lead_ps | 303.7 to 190.4 | 213.9 to 236.4 | 145.0 to 160.3 |
| restart_delay_ps | 333.2 to 232.6 | 295.1 to 299.1 | 175.7 to 181.2 |
| restart_stretch_ps | 15.0 to -12.9 | 10.6 to 8.9 | -11.2 to -10.5 |
| base of coarse 0 | 830.0 to 830.7 ps | 1132.5 to 1133.3 ps | 603.4 to 603.7 ps |
| base of coarse 15 | 6126.4 to 6134.4 ps | 8254.8 to 8263.7 ps | 4626.5 to 4630.0 ps |
| span of coarse 8 to 15 | 575.0 to 573.0 ps | 726.0 to 721.9 ps | 450.9 to 449.6 ps |

The refbuf, ring buffer, divider and output buffer delays and the window hold are unchanged. At tt every injection and restart figure moves because it now comes from coarse 1, where the search settles (the note Model: relock agreement with the transistor loop). The tap lead is now that of the own eighth edge, 7 to 14 ps longer than the lead of the frame's other edges at the same code, and the restart frame is taken at the lock code instead of a code 150 ps fast, which moves the restart delay by 4 and 5.5 ps at ss_hot and ff_cold. The detector's offset moved by less than its 5 ps resolution at ss_hot and ff_cold. Its delay is the median clock to early over the sweeps' decisions, which lie nearer the threshold in the new passes, so it moves by up to 25 ps. Every coarse code is scaled by the ring's period in the injection run over the open ring's (1.0004 to 1.0009). Coarse 3 is interpolated, about 1 ps under its measured base, and above coarse 8 the base is extended from coarse 4 and 8 (2.0 and 3.5 ps over the measured coarse 15 at tt and ss_hot before the scale) and the span of coarse 4 holds, 2 to 4 ps under coarse 8's. At tt the shape now comes from coarse 1, where the share at fine 32 is 0.132 against 0.139 at coarse 0.

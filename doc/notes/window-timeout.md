# Injection window timeout on transistors

## Cause

With a missing reference edge the injection window of inj_mux stays open until the next reference edge. The architecture asks for a window that times out about 0.4 T after the ring's own edge, so the ring runs free through a lost edge and the div-domain watchdog flags it (review R8).

## Attempt

inj_mux got a timer (a weak three-high pmos stack charges a ramp while the tap, the reference and the seen-mark are low, and two inverters sense it), a reset that the timer can also pull, a latch that marks a window that has seen the tap high so that a restart never times out, a skip gate that keeps injection off when the tap rise finds the reference already high, and a lockout. The circuit is in the commit "Try the final matched-point detector and injection window timeout"; the commit after it returns inj_mux to the first loop's.

The window bench at tt (schematic, signoff sim run of 2026-12-22) gave a timeout of 0.64 T after the ring's edge and 1.09 T after the osc crossing, against the 0.4 T of the architecture, no osc pulse under 43%, and 0.29 fF less load on the tap than before. ss_hot and ff_cold, line_tuning and the loop were not run with it.

## Status of the first attempt

Not landed, because the timeout is too long at tt and the blocks were not run at the other corners or in the loop.

## Second attempt: a poly-resistor ramp, run in the loop

### What was tried

The window of inj_mux was given a timeout on transistors (a ramp through a 0.35 by 4.5 um res_xhigh_po resistor, a seen mark, a skip while the reference is high, and a lockout), with a window bench (bench/window.py) and the model's window_timeout_ps taken from one window run at the model's restart code. Its window bench passed on the first loop's ring at the three corners (timeout 0.49, 0.49 and 0.24 T at tt, ss_hot and ff_cold). It had not been run inside the closed loop before these runs.

### What the loop showed

Loop bench runs of 2026-12-23 (signoff sim, schematic, one run a corner):

| Tree | tt | ss_hot | ff_cold |
|---|---|---|---|
| first loop's ring, window timeout, new search, model fits of M7 (started 01:23) | lock set, locked = 0: from the wake's first injection at 215.6 ns the ring ran free, the own eighth edge walked about -110 ps a reference cycle through half a period, injected stayed high and lol never rose; dj_pp_ps 1735.5 | locked, dj_pp_ps 104.4 | locked, dj_pp_ps 24.7 |
| split fine loads, matched-point detector, window timeout, new search, model fits of M7 (started 01:51) | locked, dj_pp_ps 57.9 | no figure: the model's window run at (0, 124) started the ring 0.75 ns after run, without the reference edge | locked, dj_pp_ps 50.9 |

The window bench on the split fine loads (make window-tt and window-ss_hot, 2026-12-23) gave a restart window that timed out at 0.28 T at tt, an osc pulse of 0.32 T after a missing edge at tt, and at ss_hot three of three frames injected with the reference held high.

### Cause

Not traced to one device in this stop. Two things are known. The injected flag is cleared only when a window opens, so when no window opens again the flag stays high from the last injection, and the watchdog cannot see that the ring runs free (first tt run above). And the restart window of the split-load ring at coarse 0 sees the tap high before the reference edge, so its seen mark sets and the restart times out (the window's own rule that a restart never times out holds only for a tap that stays low while the ring is stopped).

### What was done

The window timeout is not in the design. The loop keeps the first loop's window, which waits for the reference edge, and the row window-timeout stays on signoff/pending with these runs. The window bench also counted the pre-empted own tap fall as the first of a frame after an early injected edge, which read the hold as 0 ps; that was mended before the second tree's runs above. Both trees are kept in the project history: the merge commits 289590a ("Merge branch 'model' into intb") and 70d24cf ("Skip the pre-empted own tap fall when the window bench counts a frame's eighth edge").

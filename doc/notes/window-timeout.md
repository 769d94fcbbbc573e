# Injection window timeout on transistors

## Design

The window of inj_mux now times out. A ramp node is discharged through a 2 kohm/square poly resistor (sky130_fd_pr__res_xhigh_po, 0.35 by 4.5 um) while three conditions hold together: the tap is low, so the ring's own edge has arrived, the reference is low, and the window has seen the tap high since it opened. When the ramp falls below the trip point of its sense inverter, late rises and does three things:

- it pulls ref_b low through a fourth input of the reference NAND, so the held edge leaves osc through the reference path as an injected edge would;
- it raises gate through the gate driver, so the ring path takes over as after an injection;
- it resets the window latch and sets the lockout latch, which keeps the window from arming again until run falls.

A reference edge refills the ramp within two gate delays. The injected flag is cleared when the window opens and is set only by the reference, so it stays low after a timeout. A restart window is set while the ring is stopped and the tap is low, so its seen mark stays clear and it never times out, however long the reference takes.

The window also opens only while the reference is low. The set gate of the window latch takes an inverted copy of ref. A tap rise that finds the reference already high while the latch is armed is a skip: it clears the injected flag and sets the lockout, as a timeout does.

The resistor was chosen over a weak transistor because its negative temperature coefficient cancels its process spread across the corners of the specification (about 1.89, 1.99 and 1.99 kohm/square at ss_hot, tt and ff_cold), so the ramp time is nearly the same at every corner.

## Figures

The window bench (bench/window.py, `make window-tt` and the other corners, schematic, runs of 2026-12-22 and 2026-12-23) gave these figures. T is the ring period at the code, and the timeout is the time from the own edge's free-running time at osc to the osc rise that lets it go, after a missing reference edge in a frame started by an injected edge. The frames before the missing edge came with the own tap fall up to the listed time ahead of the reference, and all were injected.

| Corner | Code | T | Timeout | Shortest osc pulse | Own edge ahead of ref |
|---|---|---|---|---|---|
| tt | (0, 236) | 1254 ps | 613 ps, 0.49 T | 0.46 T | 200 ps |
| ss_hot | (0, 57) | 1254 ps | 620 ps, 0.49 T | 0.48 T | 28 ps |
| ff_cold | (2, 94) | 1259 ps | 306 ps, 0.24 T | 0.45 T | 87 ps |

At every corner injected stayed low and no window opened for the two frames after the timeout. With the reference held high from the edge before the window to the middle of the next frame, no window opened, injected read low in all three frames after it, and no osc pulse was shorter than 0.45 T. A restart that waited 4.5 ns for its reference edge did not time out at any corner. The codes at ss_hot and ff_cold are the ones the bench's own open-ring search found at those corners, given back with --code to save the search.

## Spread across corners

The spread between the corners comes mostly from osc, not from the timer. At the tt band code (0, 236) osc swings only between 0.49 and 1.11 V when it runs (pending row osc-swing-code0), and it sinks towards 0 V while the window holds it. The held edge then needs about 550 ps from ref_b to the osc crossing, against 330 ps from a tap fall in free running. At ff_cold and (2, 94) osc swings from rail to rail, and the two delays are equal. With a flat ramp the timeout at ff_cold is therefore about 0.25 T shorter than at tt and ss_hot, and no resistor length puts all three corners inside 0.3 to 0.5 T. The length was chosen to keep tt and ss_hot at 0.5 T or below.

A late reference edge is injected only while the ramp has not tripped, which is earlier than the release at osc. At tt a frame whose own tap fall came 200 ps ahead of the reference was injected, and in a trial with a 5 um resistor a frame 253 ps ahead timed out (window bench, schematic). Both are above the T/8 that the search leaves for the first injected edge. The real-number model uses the timeout at osc both for the release of the held edge and for the last reference edge that it injects, so it injects later reference edges than the transistors do.

## Model

The model bench takes window_timeout_ps from one window run at its own corner and at the code of its restart run. The reference restarts the ring, a second edge comes a fifth of a period before the own eighth edge and is injected, and the edge after it is left out. The timeout is the hold of that frame's eighth edge, measured as in the window bench. Before this, the fit took the hold from the restart run, where the window held the edge until the run ended, so the model never timed out.

In the model bench runs of 2026-12-23 (schematic; tt through `signoff sim`, ss_hot and ff_cold by running bench/model.py with the corner headers that signoff writes, because the machine was loaded) the window run and the model gave these figures.

| Corner | Code | Window timeout | Cold lock | Tracking bandwidth ratio |
|---|---|---|---|---|
| tt | (1, 35) | 404 ps | 3.89 us | 0.072 |
| ss_hot | (0, 50) | 612 ps | 2.76 us | 0.070 |
| ff_cold | (2, 82) | 304 ps | 3.45 us | 0.069 |

At tt the model bench runs at coarse 1, where osc swings further than at (0, 236), so its timeout is shorter than the window bench's.

## Earlier attempts

Two earlier timers did not land. The first, in the ring rework (commit "Add the sequencer, registers and watchdog, ..."), charged a ramp through a three-high stack of weak transistors, and its timeout reached osc 570, 760 and 478 ps after the own edge at tt, ss_hot and ff_cold. The second (commit "Try the final matched-point detector and injection window timeout") added a seen mark, a skip and a lockout, but released the edge through six gates after the ramp, and gave 0.64 T at tt. The present timer keeps the seen mark, the skip and the lockout, sets the delay with a poly resistor, and releases the edge one gate after the sense inverter through the reference path.

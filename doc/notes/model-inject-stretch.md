# Model: the injected cycle is long at ss_hot, and cold start never locks

## Cause

After a restart or an injection the first ring period of a frame comes out longer than the others, with the extra time in its high phase, which points at the reference path holding osc high until the window has closed. The restart run of the model bench measures this stretch. After a restart it is 111 to 117 ps at tt, 18 ps at ff_cold and 814 ps at ss_hot. After an injection it is 39 ps at ff_cold, 795 ps at ss_hot, and at tt 254 ps in one run (fine 168) but 605 ps in the next (fine 174), so it depends on where the own edge falls against the reference edge and a single number fits it only roughly (model bench, schematic blocks). An injected frame at ss_hot is therefore about 0.8 ns longer than eight open-ring periods. The search counts the open ring, so it ends at (0, 56), about 30 fine LSB slower than the code at which an injected frame fits the reference period. From there the own eighth edge comes 1.2 ns after the reference edge, each window opens with the reference already high and injects at once, and the frames drift 0.56 ns later each cycle. The integrator's first sign change switches it to quarter steps before it has caught up, and after nine frames the window opens after the reference has fallen, times out, and the logic goes back to the search. In the model the cold start at ss_hot repeats this and never locks in 6 µs, and at tt it locks in 3.63 µs with the 254 ps stretch but not at all with the 605 ps one (model bench at tt and ss_hot, fits from the schematic blocks).

## Fix

None yet. osc must fall about half a period after the injected edge at every corner, so that an injected frame is eight ring periods long. Counting with injection on during the fine decisions of the search would also hide the stretch from the start code.

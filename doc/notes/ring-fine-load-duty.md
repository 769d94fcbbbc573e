# Fine loads that skewed the ring duty

## Cause

The fine loads were first drawn as single pmos capacitors with the gate on osc and the source and drain on the bit. With the bit low such a device is in depletion, not off, so the 255 units still loaded osc heavily. The fine range was only 0.6 coarse steps at tt, and the units would have had to grow by more than twice, with their off load, to reach 1.34 steps.

The next cut put each load behind an nmos switch, which leaves only a small drain on osc when the bit is low. The switch passes the rising edge from 0 V but reconnects its capacitor on the falling edge only below about vdd - Vt, so the rising edge carried most of the load. At full fine load the ring duty fell to 36% (line_tuning, ss_hot and ff_cold, schematic), and at code 0 the osc swing shrank to about 0.5 to 1.1 V.

## Fix

Each fine load is now a mirrored pair, an nmos-switched nmos capacitor and a pmos-switched pmos capacitor, with one small inverter per bit for the pmos gate. Both halves together load the two edges alike. At ss_hot the duty at code 0 now stays within 50 to 54% from fine 0 to 255. The fine stage has 180 devices instead of 60, and code (0,0) at ss_hot moved from 1135 to 968 MHz because of the extra drains.

The balance moves with the corner. With the full fine load the duty is 53% at code (0,255) at ss_hot, 43 to 46% at codes 0 to 3 at tt and 40 to 45% at codes 2 to 6 at ff_cold, where the pmos half is the weaker one (line_tuning, schematic). With no fine load the duty stays within 47 to 51% at every corner. Note also that the osc swing shrinks at codes 0 and 1 with most of the fine load on, because the osc edge then takes longer than the rest of the half period (0.34 to 1.19 V at code (0,128) at ff_cold, a code that runs above the band there).

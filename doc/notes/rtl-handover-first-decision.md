# The first decision after a handover read as a sign change

## Cause

Before a handover the integrator pushes against an end, so every decision has one sign. After the jump by K the first decision that counts often has the other sign, and both the integrator and lock_detect compared it with the last decision before the jump. The one-sign pause of lock_detect therefore ended at once, and K was relearned from that first decision instead of the settled code. In the logic bench around the model (tt, handover case) K was relearned as 165 right after a downward handover. The next upward handover at the same step then landed at fine 91 against about 76, and lock was lost after 16 decisions of one sign while the code walked there at a quarter LSB a decision.

## Fix

A handover clears the last decision in both blocks, so the first sign change is one between decisions at the new code. The one-sign counter stays paused and K is relearned once the code has settled. Both legs of the handover case now keep lock and lol low (logic bench, model, tt).

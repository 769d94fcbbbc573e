# Whole-LSB tracking never locks

## Cause

With F = 0 the integrator tracks in whole-LSB steps. A decision acts on the code half at the next reference edge and whole at the one after, so the loop overshoots by about two steps each way. It settles into a period-8 cycle (++++----) over 4 LSB (fine 126 to 130 for a target at 128.0 in tb_integrator). The lock rule allows a span of at most 2 LSB, so lock never sets. Every target fraction and both starts (+4 and -4 LSB) behave the same way.

## Fix

There is none inside the lock rule, because the span of a bang-bang cycle with this latency is four steps. Use F = 1 or more (F = 2 is the default). The eight F = 0 cases stay in the bench and are listed in tests/rtl/known_misses.txt.

# $isunknown gives a false unknown on a wide concatenation

## Cause

The reset test first checked all outputs of the first loop logic (aramdll_loop) with one `$isunknown` on their concatenation (80 bits). Icarus 13 returned 1 for every sample, although every bit was 0 or 1. The same call on each port alone, or on a concatenation of 64 bits or fewer, gives the right answer.

## Fix

tb_reset reduces each port on its own and compares the result with `1'bx`. Do not pass a concatenation wider than 64 bits to `$isunknown` in an Icarus bench.

# outbuf: output rise slower than fall

## Cause

With a 32 um NMOS and a 64 um PMOS in the output stage, the output fell faster than it rose into 0.5 pF. The output duty for a 50% input was 0.93 points low at ss_hot in bench/outbuf.sp (schematic).

## Fix

The output NMOS was reduced to 28 um. The duty error is now within 0.3 points at every corner, and the smaller device also saves a little power.

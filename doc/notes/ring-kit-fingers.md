# Multi-finger devices in the ring

## Cause

The first cut of the ring drew its wide devices with several fingers (nf of 2 to 8). At ff_cold the line bench stopped with a BSIM4 parameter check error in the fine segments (Vsat or Pclm not positive), and where it did run, the osc node never rose above 1.24 V. A DC sweep of single devices at the SKY130 corners showed the cause. With nf above 1 the kit model can land in a size bin that is broken at the temperature extremes or that gives a fraction of the expected current:

| Device | Drain current at 1.8 V (uA/um) |
|---|---|
| pfet_01v8, w=5.04, nf=1, tt | 190 |
| pfet_01v8, w=5.04, nf=3, tt | 25 |
| pfet_01v8, w=3.36, nf=2, ff_cold | 74 |
| pfet_01v8, w=3.36, nf=1, ff_cold | 202 |
| nfet_01v8, w=6.72, nf=4, tt and ff_cold | model check error |

## Fix


Every ring device is now a single finger (nf=1) with single-finger junction areas, so the simulated drive follows the width. Before you draw a new wide device with nf above 1, check its current at ff_cold and ss_hot with a one-device operating point.

# bedro_bias: reference current 33 % high with R1 = 540 kohm

## Failure

With R1 at 540 kohm the reference settled at 133 nA at tt instead of 100 nA.

## Cause

The voltage across R1 is 72 mV at tt, not UT ln 8 = 54 mV. M1 runs as a diode at VDS = 0.14 V while the M2 units sit at about 0.8 V, so drain-induced barrier lowering gives each M2 unit more current than the ratio of 8 alone. The body effect of M2 in the PSP model is also weaker than the bulk-referenced weak-inversion estimate assumes (gmb/gm is 0.13 against n - 1 = 0.3).

## Fix

R1 is four series rppd segments of 180 kohm (720 kohm), which gave 99.5 nA at tt, 78.9 nA at ss_cold and 132.6 nA at ff_hot with the first PMOS unit (16u/10u). With the final unit (stacks of 3u/10u) the bias bench of the whole `signoff run` reads 96.6, 76.8 and 128.3 nA. The current remains PTAT. The NMOS unit (4u/4u) is unchanged.

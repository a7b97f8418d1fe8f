# bedro_bias: first layout below the minimum metal areas

## Failure

The first GDS of bedro_bias failed the kit's DRC with 10 M1.d, 9 M2.d and 3 M3.d errors.

## Cause

The inner diffusion strips of the 0.3 um wide stacks (MDT, MIN1 and MIN3, MEN and MXN, MPU1 and MPU2) carry only the PCell's Metal1 of 0.16 um by 0.3 um, 0.048 um2 against 0.09 um2. The Metal2 pads of the tie links and the Metal3 risers of nets with one track were shorter than their minimum areas.

## Fix

The Metal1 of every unrouted inner strip is drawn 0.14 um beyond the active at both ends. Every Metal2 track reaches at least 0.4 um past its riser on both sides, and every riser is at least 0.4 um long.

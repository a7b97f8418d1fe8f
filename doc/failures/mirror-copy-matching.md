# Charging and threshold copies missed their matching budget

The first bedro_mirror used copies of W = 16 um and L = 10 um (two 8 um halves each), the reference
unit of the plan. A 30-sample mismatch run of the mirror alone at tt (benches/mirror_match.sp with a
scratch configuration of 30 samples) gave a sigma of ichg/ithr of 0.83 %, above the 0.65 % share of
the frequency-sigma budget.

Cause: at 100 nA a 16/10 device sits in deep weak inversion (gm/ID about 25.6 from an operating
point at tt), so its threshold mismatch is multiplied by the largest gm/ID there is.

Fix: the reference unit became W/L = 0.2, each copy two halves of three 3 um by 10 um devices in
series (180 um2 a copy, moderate inversion, gm/ID near 11). The same run then gave 0.40 %. The bias
cell uses the same unit for its PMOS pair, so the copies still carry the reference current.

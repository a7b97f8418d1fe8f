# bedro_bias: folded R1 pieces too close together

## Failure

Two folded rppd pieces of R1 (b = 7, legs of 43.11 um) placed at the leg pitch of 0.68 um, so that the outer legs of neighbouring pieces sat 0.18 um apart like the legs inside a piece, failed the kit's DRC: Sal.e and Rppd.c (SalBlock to Cont), and Rppd.a and Rppd.e on the sliver where the two SalBlock areas met.

## Cause

The PCell's SalBlock reaches 0.2 um beyond its poly, so the head contacts of the next piece lay inside it.

## Fix

The pieces are placed with 0.9 um between the outer legs. The dummy pieces at both ends keep the same gap, so every outer leg of R1 sees the same neighbour.

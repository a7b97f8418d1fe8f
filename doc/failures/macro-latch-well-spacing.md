# bedro: latch n-well too close to the comparators' wells

## Failure

With the latch centred in a 24 um slot between the comparators, the kit's DRC reported NW.b
(0.62 um between n-wells) and NBL.b (1.5 um between nBuLay areas of the same net) at both ends of
the latch.

## Cause

The comparators lie on their sides with their vdd wells at the inner ends, and the latch's n-well
runs over its whole 23.57 um width, so each gap was about 0.2 um. nBuLay follows the wells, so the
1.5 um rule sets the gap.

## Fix

The slot is 27 um wide, which leaves 1.7 um between the latch's well and each comparator's. The
comparator inputs moved 1.5 um outwards and still lie under the vc1 and vc2 buses.

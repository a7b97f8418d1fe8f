# bedro: ring Metal3 too close to the first logic track

## Failure

DRC reported M3.b and M3.e at the left side of the ring, where clk, en and ready leave the logic
row for their pins.

## Cause

The gap that lets the three tracks cross the ring on Metal3 started 0.3 um below the clk track. The
track is 0.2 um wide, so the ring's Metal3 ended 0.2 um from it, below the 0.21 um minimum and the
0.24 um that M3.e asks next to the 1.2 um wide ring.

## Fix

The gap starts 0.45 um below the clk track, which leaves 0.35 um.

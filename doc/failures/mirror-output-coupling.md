# bedro_mirror: ithr and ichg coupled through their output buses

## Failure

In the first drawn bedro_mirror the ithr and ichg buses ran side by side on Metal2, 0.4 um wide with a 0.8 um gap, for about 30 um. The extraction gave 1.9 fF between ithr and ichg.

## Cause

The ichg node follows the timing capacitor from 0 to about 0.35 V and jumps back at each swap, while ithr is the vth node with its 2 pF. Through 1.9 fF that swing moves vth by about 0.3 mV, or 0.1 % of Vth, in step with every half period.

## Fix

A Metal2 line at vss now runs between the two buses over their whole length, tied to the substrate tie below the copies, so the buses are 1.6 um apart. The coupling fell to 0.26 fF, and each output keeps about 6.3 fF of wiring in all (ithr 6.27 fF, ichg 6.24 fF).

# bedro_comparator: out coupled back into n5 by the first floorplan

## Failure

The first drawn bedro_comparator stacked the NMOS row (M3 to M6) at the bottom, the input pair in the middle and the PMOS mirrors (M7/M8, M9/M10) on top. n5 and out each climbed about 30 um on Metal3, 0.6 um apart, from row B to row C, and their Metal2 tracks lay side by side above both rows. The extraction gave 4.1 fF from out to n5 and 50.1 fF of wiring in all. DRC, LVS and the gain row passed (44.2 dB at tt), but the rising delay of the comparator alone grew from 1.36 us on the schematic with its 2 fF wire estimates to 1.71 us on the extracted netlist. That is 26 % more, or a shift of about 2 % in frequency if the whole of it reaches the oscillator.

## Cause

n5 is the diode node of the PMOS mirror M7/M8, held by about 25 nA in weak inversion, and out swings by the full supply. When out rises it pulls n5 up through the coupling capacitance, and that lowers the Vsg of M8, the device that drives the rising edge. Removing the out to n5 capacitance alone from the extracted netlist brought the delay back to 1.46 us. No other single net came close: removing all of n1's or n2's wiring saved about 0.04 us each.

## Fix

The rows are now stacked so that the sensitive nets are short. From the bottom up: the input pair in its tail well, the NMOS row, then rows C and D flipped, with their drains facing row B and their sources on the vdd tie at the top. n5 and out now cross only the substrate tie between the rows, their risers are 3.4 um apart, and out is never next to n5 on Metal2. tail took the long run instead (ntap of the input well up to row D), and removing all of tail's wiring saves only 0.015 us. Extraction now gives 0.40 fF from out to n5 and 42.6 fF of wiring in all, and the rising delay is 1.44 us. The cell is 13.68 um x 45.83 um.

The delay figures come from an ad-hoc transient with the comparator_alone.sp load and bias, inn at 0.3 V and inp ramped from 0.2 V at 21 mV/us (the slope of the timing ramp), with td taken from inp crossing 0.3 V to out crossing vdd/2 at tt. This deck is not part of the sign-off; the whole-oscillator runs on the extracted comparator are the real check.

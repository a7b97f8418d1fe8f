# bedro_latch input kickback

A delay measurement on the latch bench used the second rising crossing of s at the NOR threshold and returned a time 22 ns after the first one, in the same edge. When the latch flips, latch_qb falls by the full supply in about 2 ns and couples through the gate-drain capacitance of the long input devices into s. The comparator drives that node with only 25 nA into about 13 fF, so s dips by about 28 mV (tt) and crosses the threshold a second time, 7 ns after the first crossing. The latch has already flipped by then and is not disturbed. Every crossing is now measured as the first one after a set time, and any bench that counts comparator output edges must do the same.

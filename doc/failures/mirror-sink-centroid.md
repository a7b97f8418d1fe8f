# bedro_mirror: sink stacks not common-centroid along x

## Failure

The sinks ibias1 and ibias2 were drawn in three rows, each with one stack of each sink on either side of a drain gap, ibias1 on the left in the first and third rows. ibias1 thus had two stacks on the left and one on the right, and ibias2 the reverse, so a gradient along x moved the two sinks apart. The mirror's mismatch bench draws random mismatch only and cannot show a gradient. On revision e05190d it gave a sigma of ibias1/ibias2 of 1.28 % at tt (30 samples, extracted).

## Cause

Three parallel stacks a sink cannot be split evenly between the two sides of one gap.

## Fix

The sinks were redrawn with the sink diode that now feeds them (mirror-sink-dibl.md). MNR, MN1 and MN2 are each two stacks of six 1u/10u. Every stack is folded into a drain row over a source row, joined on Metal1 at the right end, and the twelve rows run r 1 2 2 1 r from the top between two dummy rows whose terminals are all at vss. Every stack spans the same three columns with the same orientation, so the three devices share one centroid along x and along y. The gates of the two rows that face each other across a gap are joined by poly bridges under one vsink line on Metal1, and the lines meet a vsink bus on Metal2 beside the copies. Substrate ties lie above and below the block, at most 13.2 um from any N+ area. A vss line on Metal2 runs between the ibias1 and ibias2 buses, which keeps their coupling at 0.09 fF. The PMOS feeder of the sink diode is a seventh row of the copies, placed at their centre (d a b c b a d), so ithr and ichg keep their common centroid.

## Results

| Figure | e05190d | acfe977 |
|---|---|---|
| sigma of ibias1/ibias2, 30 samples, tt, extracted | 1.28 % | 0.71 % |
| sigma of ichg/ithr, 30 samples, tt, extracted | 0.36 % | 0.30 % |
| cell size | 38.66 um x 54.03 um | 38.66 um x 68.23 um |
| devices in LVS | 42 | 63 |
| extracted wiring | 124.3 fF | 175.9 fF |

Both sigmas come from `signoff sim signoff/bedro_mirror.toml mirrormc --corner tt --samples 30`. The lower sink sigma comes from the moderate inversion of the new devices (gm/ID near 17 instead of about 25), at 120 instead of 144 um2 a sink, and not from the drawing, which the bench cannot see. On the schematic the same bench gave 0.57 % (`signoff sim benches/outside_ci.toml mirrormc --corner tt`). `signoff run signoff/bedro_mirror.toml -j 2` ends SIGNOFF PASS with no DRC error and LVS matched, and `make rules` counts zero LU.b and wide-metal spacing errors in both drawn cells.

The output buses are longer, so the extracted capacitance of ichg rose from 8.7 to 10.7 fF and that of ithr from 8.7 to 13.7 fF. Of the latter, 4.4 fF lies between the ithr bus and the vsink bus beside it. Both are quiet nodes, vth with its 2 pF and vsink with 78 fF of wiring and the gates of the diode and both sinks, so the coupling moves neither.

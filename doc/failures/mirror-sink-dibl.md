# bedro_mirror: comparator tail sinks drew up to 1.7 times I/2

## Failure

The sinks ibias1 and ibias2 pull the bias current out of each comparator's tail diode M10 and are meant to carry I/2, or 50 nA at tt. Each was one 4u/4u NMOS, a copy of one unit of the vbn diode in bedro_bias. On the extracted mirror in the comparator offset fixture they drew far more than that at every corner. The offset bench discards a sample whose sink current lies outside 25 to 100 nA, and at ff_hot_lv the nominal sink was already at 97 nA, so mismatch could push samples past the guard.

## Cause

The two vbn diode units run in weak inversion at VDS = VGS, which is 0.14 V at tt and only 0.07 V at ff and 70 C. The sink drain sits at vdd minus the VSG of M10, from 0.62 V (ss_cold) to 0.98 V (ff_hot). Drain-induced barrier lowering of the 4 um channel raises the sink current by 35 to 70 % over that step in VDS, as the tables below show. A scratch deck with two 4u/4u diodes fed 100 nA and the sink drain held at 0.63 V gave 69.5 nA at tt and 27 C, 78.6 nA at ff and 70 C, and 67.4 nA at ss and 0 C, against 50 nA.

At ff and 70 C the diode's VDS is only about 2.3 UT, so the diode itself is not saturated and carries about 10 % less than a saturated copy of the same device would. No sink at the unit's W/L removes that part.

## Fix

Each sink is now nine 4u/4u devices, three in series and three such stacks in parallel. W/L stays at 1, as for the unit, while the gate area grows from 16 to 144 um2. In weak inversion the stack behaves as one 12u/12u device, so the drain sees the barrier lowering of a 12 um channel. Every device is a separate instance.

The scratch deck compared arrangements of equal W/L at a drain of 0.63 V. A self-cascode of one unit under eight in parallel is listed for reference. Its W/L is only 8/9 of the unit's, so it reads low at tt and ss.

| Sink | tt, 27 C | ff, 70 C | ss, 0 C |
|---|---|---|---|
| one 4u/4u | 69.5 nA | 78.6 nA | 67.4 nA |
| 2 in series, 2 in parallel | 56.5 nA | 65.3 nA | 53.8 nA |
| 3 in series, 3 in parallel | 53.0 nA | 61.7 nA | 50.3 nA |
| 4 in series, 4 in parallel | 51.5 nA | 60.1 nA | 48.7 nA |
| 6, 3 and 2 in parallel from the drain down | 50.2 nA | 58.7 nA | 47.4 nA |
| 1 unit under 8 in parallel | 44.5 nA | 52.3 nA | 42.0 nA |

Every arrangement of W/L 1 leaves about the same 9 nA spread between tt and ff. Four in series would save only 1.5 nA for 14 more devices, so three in series was chosen.

The layout places the sinks in three rows below the copies. Each row holds a dummy, a stack of one sink, the drains of both sinks facing each other across a 2.4 um gap, the mirrored stack of the other sink and a second dummy. The dummies share the source diffusion and tie gate and drain to vss. Row by row from the top the left side carries ibias1, ibias2 and ibias1, so each sink has one stack in every row. The buses of ibias1, vbn and ibias2 run down the gap on Metal2, and substrate ties lie above and below the rows.

## Results

The sink current was read at the first point of the offset bench's sweep on the extracted mirror and comparator, with the schematic of bedro_bias. I is taken as the current of the ichg copy held at 0.3 V in the same fixture.

| Corner | Sink drain | I/2 | Sink, one 4u/4u | Sink, 3 by 3 stacks | Ratio to I/2, after |
|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.80 V | 48.3 nA | 72.0 nA | 52.4 nA | 1.08 |
| ff_hot (1.32 V, 70 C) | 0.98 V | 64.2 nA | 109.1 nA | 78.7 nA | 1.23 |
| ff_hot_lv (1.08 V, 70 C) | 0.75 V | 61.6 nA | 96.8 nA | 74.2 nA | 1.20 |
| ss_cold (1.08 V, 0 C) | 0.62 V | 38.4 nA | 51.6 nA | 38.8 nA | 1.01 |

At ff_hot_lv the offset bench gave a value for all 30 samples, with a sigma of 2.74 mV. The larger gate area also tightens the two sinks to each other. The mirror's mismatch bench at tt (30 samples, extracted) gave a sigma of ibias1/ibias2 of 1.26 %, against 3.30 % with the single units. The copy ratio sigma is 0.36 %.

Note that the lower sink current slows the comparators. On the extracted cells at the nominal trim code and tt, td rose from 1.05 us to 1.22 us and the frequency fell from 32.72 kHz to 32.40 kHz.

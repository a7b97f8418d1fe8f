# bedro_mirror: comparator tail sinks drew up to 1.7 times I/2

## Failure

The sinks ibias1 and ibias2 pull the bias current out of each comparator's tail diode M10 and are meant to carry I/2, or 50 nA at tt. Each was first one 4u/4u NMOS, a copy of one unit of the vbn diode in bedro_bias. On the extracted mirror in the comparator offset fixture they drew far more than that at every corner. The offset bench discards a sample whose sink current lies outside 25 to 100 nA, and at ff_hot_lv the nominal sink was already at 97 nA, so mismatch could push samples past the guard.

## Cause

The two vbn diode units run in weak inversion at VDS = VGS, which is 0.14 V at tt and only 0.07 V at ff and 70 C. The sink drain sits at vdd minus the VSG of M10, from 0.62 V (ss_cold) to 0.98 V (ff_hot). Drain-induced barrier lowering of the 4 um channel raises the sink current by 35 to 70 % over that step in VDS. A scratch deck with two 4u/4u diodes fed 100 nA and the sink drain held at 0.63 V gave 69.5 nA at tt and 27 C, 78.6 nA at ff and 70 C, and 67.4 nA at ss and 0 C, against 50 nA.

At ff and 70 C the diode's VDS is only about 2.3 UT, so the diode itself is not saturated and carries about 10 % less than a saturated copy of the same device would. No sink copied from that diode removes this part.

## First fix: stacked sinks

Each sink became nine 4u/4u devices, three in series and three such stacks in parallel, still on vbn. In weak inversion the stack behaves as one 12u/12u device, so the drain sees the barrier lowering of a 12 um channel. In the same scratch deck the sink fell to 53.0, 61.7 and 50.3 nA at tt, ff and ss. On the extracted cells this left the sinks at 1.08 times I/2 at tt and 1.23 times at ff_hot (table below), the remainder being the unsaturated diode.

## Second fix: a sink diode of its own

The mirror now holds a reference of its own for the sinks, and no longer takes vbn. MPC, a copy of one half of the PMOS reference diode (three 3u/10u in series, drawn at the centre of the copy rows), feeds I/2 into the diode MNR. The sinks MN1 and MN2 are matched copies of MNR. MNR and each sink are two stacks of six 1u/10u in series, W/L = 1/30 and 120 um2.

At I/2 the diode runs in moderate inversion, with gm/ID of 16.7, 19.3 and 13.5 1/V and VGS of 0.277, 0.316 and 0.237 V at tt, ss_cold and ff_hot (10.7, 13.4 and 8.0 UT), so it is saturated at every corner. These come from a scratch deck of the diode alone fed the I/2 of each corner, with a 1 % step in current for gm/ID. The 60 um channel keeps the sink within 2 to 4 % of the diode with its drain at 0.6 to 1 V.

While en is low, bedro_bias pulls vbp to vdd, so MPC is off, vsink falls to leakage level and the sinks draw no current from the tail pull-ups. The supply current at tt rose from 0.648 to 0.686 uA (`signoff sim signoff/bedro.toml current --corner tt`, extracted cells), which is the new branch less the comparators' share of their lower tail current.

## Results

The tail currents were read in the running oscillator at code 13 on the extracted mirror and comparators, with the other leaves as schematics. A scratch copy of the top level put an ammeter in each sink line and in ithr, and a scratch copy of benches/osc.sp averaged them from 30 to 60 us (`signoff sim` of a scratch configuration with the corners of signoff/corners.toml). I is the ithr current. Before is revision e05190d, after is revision acfe977.

| Corner | Sink drain | I | Tail, before | Tail, after | Ratio to I/2, before | Ratio to I/2, after |
|---|---|---|---|---|---|---|
| tt (1.2 V, 27 C) | 0.80 V | 96.6 nA | 52.4 nA | 49.8 nA | 1.084 | 1.032 |
| ss_cold (1.08 V, 0 C) | 0.62 V | 76.6 nA | 38.8 nA | 39.2 nA | 1.013 | 1.024 |
| ff_hot (1.32 V, 70 C) | 0.98 V | 128.4 nA | 78.7 nA | 66.4 nA | 1.229 | 1.035 |

The spread of the ratio over the corners fell from 0.22 to 0.01. Both sinks carry the same current to 0.01 nA in the nominal run.

The comparators slow down where their tail current falls. From `signoff sim signoff/bedro.toml osc --corner tt,ss_cold,ff_hot` on the extracted cells, the comparator delay td and the frequency at code 13 moved as follows.

| Corner | td, before | td, after | Frequency, before | Frequency, after |
|---|---|---|---|---|
| tt | 1.222 us | 1.251 us | 32.784 kHz | 32.727 kHz |
| ss_cold | 1.505 us | 1.498 us | 27.209 kHz | 27.219 kHz |
| ff_hot | 1.072 us | 1.170 us | 39.693 kHz | 39.432 kHz |

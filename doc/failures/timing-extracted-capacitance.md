# bedro_timing: extracted timing capacitance above the schematic's

The first drawn cell matched its schematic in LVS and passed its own row, but its extracted ramps read far more capacitance than the schematic's, most of it at code 0. Two parasitics caused it. The top plates and their wiring carried 163 fF on each ramp. An off trim bit kept 7 to 9 % of its capacitance through its bottom-plate wiring (92 to 111 fF on bit 4, half of it to the same bit of the other side, and 30 to 60 fF on each smaller bit), because the bottom plates were joined by metal4 tracks under other plates and their metal5 edges sat 0.3 um from plates of other nets. The extracted C(31)/C(0) fell to 1.45 against 1.64 in the schematic, which cost about a quarter of the trim span towards code 0. Spreading the tracks and a plate pitch of 9 um each gained only 1 to 1.5 %.

## Redrawn array

The trim plates are turned, so their bottom plate sits on the ramp and the switch node is the top plate, which its own bottom plate shields from the substrate. Each bit of a side is one group at a row end, vc1 at the left end of vc1 rows and vc2 at the right end of vc2 rows:

| Bit | vc1 rows | vc2 rows | Plates a row |
|---|---|---|---|
| 4 | 9, 10 | 3, 4 | 8 |
| 3 | 11 | 5 | 8 |
| 2 | 13 | 7 | 4 |
| 1 | 14 | 8 | 2 |
| 0 | 1 | 12 | 1 |

The rows were chosen so that no bit borders the other side's trim plates and both sides have the same number of edges between trim and fixed bottom plates. A channel 3.1 um wider than the plate gap lies between the side dummies and the array on each side. It holds the drop of each group's topmetal2 strap to its switch, the switch with its own substrate tie, and the link of the turned bottom plates to the ramp strap. The trim lines run on metal2 under the side dummies and on metal3 along the bottom to their pins. The second row of bit 4 joins the first on metal3 in the channel. Both sides keep the row pattern of the fixed plates, so the side centroids stay equal. The bits are mirrored between sides but not at the same rows.

## Figures

With the fixed part at N = 45 units, eight spare plates at the ends of the edge rows join the ring of dummies. At tt, with 100 nA into each ramp up to 0.3 V (`benches/timing_alone.sp`):

| Code | Schematic C1 / C2 | Extracted C1 / C2 |
|---|---|---|
| 0 | 3.352 / 3.352 pF | 3.630 / 3.626 pF |
| 13 | 4.330 / 4.330 pF | 4.600 / 4.608 pF |
| 31 | 5.680 / 5.680 pF | 5.941 / 5.949 pF |

The extracted C(31)/C(0) is 1.636 and C(13)/C(0) is 1.267, against 1.637 and 1.268 for the schematic. About 0.27 pF of fixed wiring sits on each ramp (156 to 159 fF of it to vss), so N was lowered from 49 to 45, and C(13) lands at 4.60 pF against the 4.63 pF planned (N = 46 would give about 4.68 pF). The schematic now reads that much below the extracted cell.

The switch node of each bit, and the share of the bit that an off switch leaves on the ramp:

| Bit | vc1 node | vc1 share | vc2 node | vc2 share |
|---|---|---|---|---|
| 0 | 1.6 fF | 2.0 % | 2.3 fF | 2.9 % |
| 1 | 2.7 fF | 1.7 % | 2.7 fF | 1.7 % |
| 2 | 5.7 fF | 1.8 % | 2.3 fF | 0.8 % |
| 3 | 8.1 fF | 1.3 % | 4.9 fF | 0.8 % |
| 4 | 13.5 fF | 1.1 % | 13.5 fF | 1.1 % |

Coupling from a switch node to its own ramp is left out of these figures, because it only adds to the bit's weight (3 to 28 fF). Bit 0 of vc2 is the worst, since its plate borders vc1 plates above and below.

ramp_match reads +0.17 % at tt, +0.15 % at ss_cold and +0.28 % at ff_hot, against ±0.3 %. The trim plates' coupling to their own ramp differs between sides for bits 2 and 3 (7.0 against 10.5 fF and 15.9 against 19.1 fF), because vc1's groups for those bits border vc2 rows. This adds about 0.1 % at code 13 and is the next thing to balance. The cell measures 165.5 um by 167.1 um (27,652 um2), 6.2 um wider than before because of the two channels.

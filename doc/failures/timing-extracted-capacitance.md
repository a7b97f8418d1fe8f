# bedro_timing: extracted timing capacitance above the schematic's

The drawn cell matches its schematic in LVS and passes its own row, but its extracted ramps read more capacitance than the schematic's at every code. With 100 nA into each ramp up to 0.3 V at tt (`benches/timing_alone.sp`), C1 is:

| Code | Schematic | Extracted | Change |
|---|---|---|---|
| 0 | 3.653 pF | 4.253 pF | +16.4 % |
| 13 | 4.630 pF | 5.034 pF | +8.7 % |
| 31 | 5.979 pF | 6.179 pF | +3.3 % |

Cause: two parasitics that the schematic's estimates leave out. The top plates and their wiring carry 163 fF (103 fF to vss and 35 fF to the other ramp), which loads every code alike. An off trim bit sees its bottom plate's wiring in series with it, and those nets are far above the 2 fF of their estimates: 92 to 111 fF on bit 4 (half of it to the same bit of the other side, through plate edges 0.3 um apart and the metal4 tracks under the plates) and 30 to 60 fF on each smaller bit. So an off bit keeps 7 to 9 % of its capacitance, which costs most at code 0. The ratio C(31)/C(0) falls from 1.64 to 1.45, and the frequency span from code 13 to code 0 falls by about a quarter, near the 18 % of trim_span_up.

Spreading the metal4 tracks across each column lowered C(0) by only 1.5 %, and a plate pitch of 9 um instead of 8.5 um by 0.9 %, so neither was kept. Not fixed yet. The fixed part would need about five units fewer (N = 44) to put code 13 back, which leaves the span short. The remedy is a bottom-plate network with much less capacitance per bit, for example bit plates grouped by bit with their switches under them, or the trim plates turned so that the switch node is the top plate.

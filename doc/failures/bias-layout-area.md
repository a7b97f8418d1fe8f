# bedro_bias: first layout three times its planned area

## Failure

The first bedro_bias that passed DRC and LVS measured 83.64 x 119.65 um (10,008 um2), against about 3,600 um2 planned. The macro must hold every leaf within 40,000 um2 and bedro_timing alone takes 27,652 um2, so bedro_bias has to stay near 5,000 um2.

## Cause

Every row was stacked in one column 42 um wide, the length of the detector's chains of four 10 um devices, so the rows of short devices and the pair carried that width too. Each row had its own bands of Metal2 tracks above and below, every net had a Metal3 riser in a channel beside the rows, and R1 stood beside the channel, which left about 28 x 60 um empty next to it.

## Fix

The cell is drawn in three columns side by side, each with its own risers, and Metal4 straps join the risers of one net across the columns.

| Column | Contents | Width |
|---|---|---|
| NMOS | MDM, MDD, the row of MDG and the small NMOS, a substrate tie, the 5 x 8 pair array, a substrate tie | 41.82 um |
| PMOS | n-well tie, the mirror row of six stacks, with the small PMOS beside it and the start-up capacitor over it, n-well tie, MSC, MDT, MDP and MDB with MDA, n-well tie | 41.82 um |
| R1 | the four pieces and two dummies, legs upright | 30.28 um |

The pair and the mirror carry their Metal2 tracks over their own channels, and their gates drop on Metal1 over the channel to the track, so only the narrow rows keep bands. Risers run over the devices instead of in a channel. R1's ends reach Metal3 through via stacks on the heads, so no band is needed below it. The tie under the detector rows was dropped, because the tie between the detector and the pair is within 20 um of every N+ area below it (LU.b).

The small PMOS devices first sat 0.46 um from the mirror stacks and failed pSD.b (0.31 um between pSD areas), so they are now placed 0.76 um away with 0.8 um between their chains.

The cell now measures 114.62 x 44.98 um (5,156 um2). R1 sets the height (45 um including its heads), and the 41.82 um chains set the width of the other two columns, so the planned 3,600 um2 cannot be reached without shorter detector devices. The extracted wiring fell from 853 fF to 739 fF. The reference current of the extracted cell is unchanged.

| Corner | Reference current (nA) |
|---|---|
| tt | 96.4 |
| ss_cold | 76.7 |
| ff_hot | 127.7 |

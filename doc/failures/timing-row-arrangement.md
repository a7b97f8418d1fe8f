# bedro_timing: both edge rows on vc1

The first drawn array put C1 and C2 in whole rows in the order A B B A from the bottom, four times, so that both sides had the same centroid. Its extracted ramps missed the ramp_match row at tt: vc2 reached 0.3 V 0.43 % earlier than vc1 with the same 100 nA at code 13 (`signoff sim signoff/bedro_timing.toml timing --corner tt`), against ±0.3 %.

Cause: the first and the last row were both vc1, so only C1 faced the dummy rows at the top and the bottom. Its top plates coupled to the vss dummies over 20 plate edges more than those of C2 (112.6 against 98.8 fF to vss). The eight boundaries between the sides also gave 56.5 fF from vc1 to vc2.

Fix: vc1 takes rows 0 to 2, 9 to 11, 13 and 14 and vc2 the others. The centroids stay equal (both row sums are 60), each side has one edge row, and only five boundaries remain. The fourth column holds bits 2, 1 and 0 with their rows paired by centroid. The top row of dummies is tied to vss above its centre, like the bottom row below its own, so the last vc2 strap sees as much vss as the first vc1 strap. The mismatch became +0.08 % at tt, +0.07 % at ss_cold and +0.17 % at ff_hot, and the coupling from vc1 to vc2 fell to 35.3 fF.

The trim plates were later turned and grouped by bit, and the rows picked again so that no bit borders the other side's trim (`doc/failures/timing-extracted-capacitance.md`). With that array and the switches stacked the row reads +0.17 % at tt, +0.15 % at ss_cold and +0.23 % at ff_hot.

# Temperature drift from leaking trim switches

The first whole `signoff run` missed temperature_drift at ff_hot: with the best code 28 held, the
frequency fell 3.5 % from 27 C to 70 C, against 2 %. At tt the same row read -1.07 %, where the
resistor's temperature coefficient alone accounts for about -0.7 %.

Cause: an off trim bit leaves the bottom plate of its capacitor floating on the drain of its
switch, and the first switches (2u/0.13u) leaked about 1 nA at ff and 70 C. During each ramp that
leak pulls the plate towards ground, so part of the off capacitance still loads the ramp, and more
so when hot. Runs at tt gave a drift of -3.7 % from 27 C to 70 C at code 0 (every bit off) and
-0.95 % at code 31 (every bit on).

Two fixes failed first. Longer switches (1u/1u) drifted more (-2.05 % at tt, code 13), and a second
switch that tied each off plate to its ramp drifted more again (-3.1 %), because in this kit an off
sg13_lv NMOS leaks more as L grows (its halo raises the threshold of short devices): 0.14 nA for
0.3u/0.13u, 2.9 nA for 0.15u/1u and 1.0 nA for 0.15u/10u at ff, 70 C and 0.3 V (a DC run of single
devices). Each extra device on a ramp node added its leak to the error.

Fix: every NMOS switch on a ramp node or a trim plate is 0.3u/0.13u, which leaks 0.14 nA at ff and
70 C, about 0.1 % of the charging current.

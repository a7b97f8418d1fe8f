# BEDRO

BEDRO is a 32.768 kHz relaxation oscillator hard IP for the always-on sleep timer of a wearable
health monitor, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over 0 to 70 C,
draws at most 1.2 uA and has a 5-bit trim to 1 %.

A beta-multiplier reference sets a current I. One copy of I flows through the threshold resistor R2
and sets vth = I * R2 near 0.3 V. An equal copy charges one of two timing capacitors until a
comparator sees it cross vth, and a NOR SR latch then swaps the capacitors. Each half period is
R2 * C plus the comparator delay td, so the current cancels and f = 1 / (2 (R2 C + td)). The trim
adds capacitance to both timing capacitors alike.

```
 vdd ──┬────────────────┬─────────────────────────────────────────────────┐
 ┌─────┴──────┐ vbp,vbn ┌┴───────────────┐ ithr                           │
 │ bedro_bias ├────────►│ bedro_mirror   ├──────► R2 ─► vth (2 pF) ─┬──────┤
 │ beta mult. │         │ ithr ichg      │ ichg                     │      │
 │ R1, start, │         │ ibias1 ibias2  ├──► steer ─► vc1 ─► cmpA ─┼─► r ─┤
 │ bias_ok    │         └────────────────┘       └──► vc2 ─► cmpB ──┴─► s ─┤
 └──┬────┬────┘            trim[4:0] ─► C1, C2 (bedro_timing)      ┌──────┴──────┐
 en ┘    └ bias_ok ─► rst_n = en · bias_ok ───────────────────────►│ bedro_latch ├──► clk
                                                                   └─────────────┘
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |
| en | input | high runs the oscillator, low stops it, clears both timing capacitors, holds clk low and cuts the current to leakage |
| trim0 to trim4 | input | static trim code, bit k adds 2^k units of 2 % of Cmin to each timing capacitor, so a higher code lowers the frequency; nominal code 13 |
| clk | output | 32.768 kHz clock, rail to rail, low while disabled |
| ready | output | held low in this revision, because the start-up logic is not built yet |

## Blocks

| Cell | View | Contents |
|---|---|---|
| bedro_bias | xschem | beta multiplier with an NMOS pair of 1 to 8 (M2's bulk at vss) and R1 = 720 kohm of rppd, a start-up branch released by a copy of the reference, the bias_ok detector and the enable switches |
| bedro_mirror | xschem, drawn | the ithr and ichg copies, each 180 um2 of series stacks in a common-centroid row with dummies, and the two NMOS sinks for the comparators' tails, each three stacks of three unit devices |
| bedro_comparator | xschem, drawn | symmetrical single-stage OTA M1 to M10 with a PMOS input pair, used twice |
| bedro_timing | xschem | R2 (3 Mohm of rppd) with 2 pF on vth, C1 and C2 of cap_cmim with their binary trim, steering and discharge switches |
| bedro_latch | xschem | NOR SR latch with long-channel inputs, reset by rst_n = en and bias_ok, input pull-downs in reset, buffers for q, its inverse and clk |
| bedro | SPICE | hand-written top level with 10 fF of estimated wire on every net between leaves |

The schematics were first typed out by a short script and are edited as the source since then. The
Makefile netlists them with xschem. Every internal net of a schematic-only leaf carries a 2 fF wire
estimate. The drawn cells carry none, because their extracted netlists replace the schematics in
every simulation of `signoff/bedro.toml`.

## Layout

bedro_comparator and bedro_mirror are drawn by one short KLayout script each
(`layout/bedro_comparator.py`, `layout/bedro_mirror.py`), which places the kit's PCells one at a
time and types the wiring as rectangles and vias. `make layout` writes the GDS into `build/gds/`.

| Cell | Size | Rows |
|---|---|---|
| bedro_comparator | 13.68 um x 45.83 um | input pair D M1a M2a M2b M1b D in an N-well on tail, NMOS row D M5a M3a M4a M6a M6b M4b M3b M5b D, PMOS rows D M7a M8a M8b M7b D and D M10a M9a M9b M10b D in the vdd well |
| bedro_mirror | 38.66 um x 54.03 um | copies d a b b a d (a is ithr, b is ichg, d a dummy stack), each a stack of three 3u/10u, and three rows of sink stacks with ibias1 and ibias2 facing across a gap |

Each drawn cell has a configuration of its own, `signoff/bedro_comparator.toml` and
`signoff/bedro_mirror.toml`, which runs the kit's KLayout DRC, LVS, extraction and one row on the
block alone: the open-loop gain of the comparator with a 50 nA bias (`benches/comparator_alone.sp`)
and the sigma of ichg/ithr over 30 samples (`benches/mirror_match.sp`). `make rules` measures two of
the kit's rules on both GDS files with the project's own script, `layout/rules.py`: LU.b (every part
of an N+ area outside an N-well within 20 um of a substrate tie) and the wide-metal spacing of Metal1
to Metal5 and TopMetal2. `make pictures` writes `doc/bedro_comparator.png` and
`doc/bedro_mirror.png`.

## Results

All figures below come from the schematic netlists (no layout exists yet) with the kit's junction
areas and the estimated wire loads, in one `signoff run signoff/bedro.toml` of this revision (the
run that `make test` makes), at the corner named in each column. tt is 1.2 V and 27 C, ss_cold is
ss, 1.08 V and 0 C with wcs passives, and ff_hot is ff, 1.32 V and 70 C with bcs passives. The trim
rows run every process corner at 1.2 V and 27 C, as the specification asks.

| Figure (row) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Untrimmed frequency at code 13, osc (function_typical) | 31.13 to 34.41 kHz | 32.87 kHz | 27.27 kHz | 39.82 kHz |
| Divided clock at the load flip-flop, osc (function) | 11.47 to 21.30 kHz | 16.43 kHz | 13.64 kHz | 19.91 kHz |
| Duty cycle, osc (duty_cycle) | 45 to 55 % | 50.00 % | 50.00 % | 50.01 % |
| Comparator, latch and buffer delay td, osc | budget 2 us | 0.99 us | 1.24 us | 0.86 us |
| Error at the best code, trim (trim_accuracy) | ±1 % | +0.31 % | -0.38 % | +0.46 % |
| Best trim code, trim | | 13 | 2 | 28 |
| Drift over 0 to 70 C with that code, trim (temperature_drift) | ±2 % | -0.47 % | -0.35 % | -1.12 % |
| Drift over 1.08 to 1.32 V, line (supply_drift) | ±1 % | -0.07 % | -0.17 % | -0.03 % |
| Supply current, current (supply_current) | at most 1.2 uA | 0.722 uA | | |
| Supply current with en low, disabled (own row) | at most 10 nA | 8.5 nA | | |
| First valid clock edge after a 100 us ramp, startup (startup_time) | at most 1000 us | 72 us | 93 us | 52 us |
| Reference settled within 5 %, bias (bias_startup) | at most 300 us | 83 us | 85 us | 78 us |
| Reference current, bias | 50 to 200 % of 100 nA | 96.6 nA | 76.8 nA | 128.3 nA |
| Frequency sigma/mean, 30 samples, mismatch (frequency_sigma) | at most 2 % | 0.84 % | | |
| Comparator offset sigma, 30 samples, offset (offset_sigma, stretch) | at most 3 mV | 2.61 mV | | |
| Period jitter, estimate from .noise, noise (jitter, stretch) | at most 0.1 % | 0.055 % | 0.065 % | 0.046 % |
| Comparator open-loop gain, gain (own row) | at least 40 dB | 43.95 dB | 43.76 dB | 43.75 dB |
| Frequency after a start with both capacitors above vth, osc at locked=1 (own row) | 22.94 to 42.60 kHz | 32.90 kHz | 27.29 kHz | 39.83 kHz |

The verdict of that run is SIGNOFF OPEN: every row that has a bench is met, and the rows of the
model, the start-up logic and its flow, which are not built yet, stand in `signoff/pending`.

## Comparator sizing

The comparators are sized by the gm/ID method on curves that `make gmid` extracts for sg13_lv NMOS
and PMOS at tt and 27 C. `sizing/size_comparator.py` reads them, sizes each pair and predicts the
open-loop gain Avo = B (gm/ID)1 VA6 VA8 / (VA6 + VA8), after equation (3) of section 2 of "Evolvable
system based on genetic algorithms integrated with SPICE, applied to a CMOS operational
transconductance amplifier (AGSPICE)" (title translated from Portuguese).

| Pair | gm/ID (1/V) | W/L | Inversion coefficient | VA (V) |
|---|---|---|---|---|
| M1/M2, PMOS input | 22 | 0.167 | 0.97 | 72 |
| M3/M4 and M5/M6, NMOS, two 10 um in series | 17 | 0.0195 | 2.1 | 7.0 |
| M7/M8, PMOS mirror | 17 | 0.068 | 2.4 | 64 |
| M9/M10, PMOS tail | 17 | 0.134 | 2.4 | 36 |

With B = 1 the script predicts Avo = 139 V/V (42.9 dB) from the curves at tt. The gain bench gives
43.95 dB on the schematic at tt, with the comparator biased by the reference and its mirror, so the
prediction is 1.0 dB low. The NMOS curves stop at L = 10 um and stand in for the 20 um stacks.

## Set-up and runs

The project needs `signoff`, the sign-off command installed on these machines, with ngspice,
xschem and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). The last line of a
`signoff run` is its verdict: only `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make osc` | main job: builds the netlists and runs the whole circuit at the typical corner (`signoff sim signoff/bedro.toml osc --corner tt`) |
| `make test` | builds everything, runs the unit tests and the own rule check, then `signoff run` whole on `signoff/bedro_comparator.toml`, `signoff/bedro_mirror.toml` and `signoff/bedro.toml`, and `signoff/bedro.toml` once more with `-D drawn=` on the schematics |

`.ci/run` installs what is missing and calls `make test`. Other targets: `make gmid` (gm/ID and
Early-voltage curves), `make unit` (unit tests only), `make layout` and `make rules` (drawn cells and
the own rule check), `make pictures` (layout pictures in `doc/`), `make crossings` and `make outside`
(runs kept out of CI, recorded in `doc/design_review.rst`) and `make mismatch200` (200 mismatch
samples of the whole circuit at tt).

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Each must
turn a passing item into a failing one.

| Fault | Configuration | Caught by |
|---|---|---|
| latch input pull-downs gated by rst_n instead of reset (`latch_pulldown_polarity.patch`) | bedro | disabled_current row: both comparator outputs float while en is low and the NOR gates draw crowbar current |
| comparator substrate ties drawn as N-well ties (`comparator_substrate_ties.patch`) | bedro_comparator | own LU.b count of `layout/rules.py` |

## CPU time

CPU seconds (user and system) of each bench, one `signoff sim` a bench and corner, measured by
`benches/cpu_times.sh` with eight benches side by side on an 8-core machine. The locked start was
measured as a deck of its own, before it became the locked=1 variant of osc. Each ngspice run uses
one thread. A whole `signoff run` took 474 s of wall time and 3559 s of CPU time.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| osc, steady start | 43 | 43 | 57 |
| trim (search and two temperatures) | 188 | 224 | 240 |
| line (search and two supplies) | 194 | 213 | 231 |
| current | 49 | | |
| startup (1.2 ms) | 248 | 204 | 272 |
| bias | 7 | 7 | 6 |
| mismatch (30 samples) | 1408 | | |
| offset (30 samples) | 92 | | |
| noise | 5 | 6 | 5 |
| osc, locked start (locked=1, for lockup_recovery) | 42 | 38 | 54 |
| gain | 4 | 5 | 4 |
| disabled | 6 | | |

## Runs outside CI

`make outside` runs two benches of `benches/outside_ci.toml` that CI does not. The mirror alone over
30 mismatch samples gives a sigma of ichg/ithr of 0.40 % at tt. With the supply settled and en
raised at 200 us, bias_ok rises 11.6, 15.6 and 9.1 us after en, and the reference current settles
within 5 % 25.8, 29.9 and 23.2 us after en at tt, ss_cold and ff_hot. Both come from the schematic.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschemrc |
| spice/ | hand-written top level bedro.spice with its estimated wire loads |
| layout/ | drawing scripts of bedro_comparator and bedro_mirror, the own rule check and the picture script |
| benches/ | ngspice decks, their shared fixtures, the trim search, the CPU-time script and the configurations of the runs kept out of CI |
| meas/ | measurement code used by the benches |
| sizing/ | gm/ID and Early-voltage decks and the comparator sizing script |
| signoff/ | configurations, the corners of the drawn blocks, the locked limits copy and the pending list |
| tests/ | unit tests with their cases, and the planted faults in `faults/` |
| doc/ | design review table (`design_review.rst`), design-failure notes (`failures/`) and pictures of the drawn cells |

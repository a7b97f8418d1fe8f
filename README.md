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
run ┘    └ bias_ok ─► rst_n = run · bias_ok ─────────────────────►│ bedro_latch │
 ▲                                                                 └──────┬──────┘
 │                                                                   q, rst_n
 │                                                                 ┌──────┴──────┐
 └─────────────────── run = en + gate ◄────────────────────────────┤ bedro_ready ├──► clk, ready
                                                             en ──►└─────────────┘
```

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |
| en | input | high runs the oscillator, low stops it, clears both timing capacitors, holds clk and ready low and cuts the current to leakage; en is synchronised on the falling edge of the latch, so a stop takes effect within two periods and never cuts a clk pulse short |
| trim0 to trim4 | input | static trim code, bit k adds 2^k units of 2 % of Cmin to each timing capacitor, so a higher code lowers the frequency; nominal code 13 |
| clk | output | 32.768 kHz clock, rail to rail, low while disabled and until ready; its first rising edge is the seventh of the latch after reset is released |
| ready | output | rises on the sixth rising edge of the latch after reset is released |

## Blocks

| Cell | View | Contents |
|---|---|---|
| bedro_bias | xschem, drawn | beta multiplier with an NMOS pair of 1 to 8 (M2's bulk at vss, M1 at the centre of M2's sixteen units) and R1 = 720 kohm of rppd in four folded pieces, a start-up branch released by a copy of the reference, the bias_ok detector, the enable switches and the pull-ups of the comparator tail references |
| bedro_mirror | xschem, drawn | the ithr and ichg copies, each 180 um2 of series stacks in a common-centroid row with dummies, a copy of I/2 into an NMOS diode of its own in moderate inversion, and the two NMOS sinks for the comparators' tails, matched copies of that diode drawn common-centroid with it |
| bedro_comparator | xschem, drawn | symmetrical single-stage OTA M1 to M10 with a PMOS input pair, used twice |
| bedro_timing | xschem, drawn | R2 (3 Mohm of rppd in 55 pieces) with 2 pF on vth, C1 and C2 of 7u x 7u cap_cmim unit plates (45 fixed and 1 to 16 a trim bit) in a common-centroid array, steering and discharge switches |
| bedro_latch | xschem, drawn | NOR SR latch with long-channel inputs, reset by rst_n = run and bias_ok, input pull-downs of two devices in series in reset, buffers for q, its inverse and the latch clock; the s gate repeats the r gate's reset devices with their gates on vss, and an inverter on latch_qb matches the first buffer stage on latch_q, so both gates are alike |
| bedro_ready | SystemVerilog, kit cells | start-up logic: two-stage reset synchroniser, four counted edges, ready, a two-stage synchroniser of en on the falling edge of q, a clock gate of a latch and an AND gate, and run = en or the gate, synthesised by Yosys to 23 kit cells for the transistor-level top and taken through the stock OpenROAD flow |
| bedro | SPICE | hand-written top level, with 10 fF of estimated wire on every net between leaves in a subcircuit of its own, bedro_wires (`spice/bedro_wires.spice`) |

The schematics of the comparator and the mirror were first typed out by a short script and are
edited as the source since then. Those of the bias, timing and latch cells are drawn with wires.
Every internal net of every leaf carries an estimated wire load of 2 fF, and the ramps vc1 and vc2
carry 270 fF more, the wiring that the drawn timing cell adds at every code. Each estimate is a
capa instance with the attribute lvs_ignore=open, so the Makefile netlists each schematic twice:
with the estimates into `build/xschem/` for simulation and without them into `build/xschem/lvs/`
for LVS. A drawn cell is matched against its LVS netlist and simulated as extracted, with no
estimate. The schematic view simulates every leaf from `build/xschem/` with its estimates, the
drawn ones included. The top level's estimates stay in both views, since the wiring between leaves
is not drawn yet, and an LVS netlist of the top leaves bedro_wires out.

## Layout

bedro_comparator, bedro_mirror, bedro_timing, bedro_bias and bedro_latch are drawn by one short
KLayout script each (`layout/bedro_comparator.py`, `layout/bedro_mirror.py`, `layout/bedro_timing.py`,
`layout/bedro_bias.py`, `layout/bedro_latch.py`), which places the kit's PCells one at a time and types the wiring as
rectangles and vias. `make layout` writes the GDS into `build/gds/`.

| Cell | Size | Rows |
|---|---|---|
| bedro_comparator | 13.68 um x 45.83 um | input pair D M1a M2a M2b M1b D in an N-well on tail, NMOS row D M5a M3a M4a M6a M6b M4b M3b M5b D, PMOS rows D M7a M8a M8b M7b D and D M10a M9a M9b M10b D in the vdd well |
| bedro_mirror | 38.66 um x 68.23 um | copies d a b c b a d (a is ithr, b is ichg, c the I/2 feeder of the sink diode, d a dummy stack), each a stack of three 3u/10u, and the sink diode r and the sinks 1 and 2 as folded stacks of six 1u/10u in the order r 1 2 2 1 r between dummy rows, with a vss shield between the sink buses |
| bedro_timing | 165.48 um x 167.10 um | an array of 10 by 16 unit plates in a ring of dummies, each row one side (vc1 on rows 0 to 2, 9 to 11, 13 and 14, vc2 on the rest, so both sides share a centroid), each trim bit one group at a row end next to its switches, every NMOS switch a stack of two, R2 as 55 rppd pieces in a row with a dummy at each end beside the array, the vth capacitor above R2, the steering and discharge switches below the array |
| bedro_bias | 114.62 um x 44.98 um | three columns: the NMOS pair as an array of 5 by 8 with M1 at the centre of M2's sixteen units and a ring of 22 dummies, below the detector rows; the PMOS mirror row d 1a 2a 2b 1b d with the start-up capacitor and the detector chains; R1 as four folded pieces between two dummy pieces |
| bedro_latch | 23.57 um x 6.55 um | one NMOS row under one PMOS row, each gate shared by the pair above it: the reset nand and the rst_n and rstb inverters, then the r pull-downs, the r gate, the first buffer stage, its twin on latch_qb, the s gate and the s pull-downs mirrored about the middle, then the q, clk and qn drivers; Metal2 tracks in the channel between the rows and one over the PMOS row, a substrate tie below and a well tie above |

Each drawn cell has a configuration of its own (`signoff/bedro_comparator.toml`,
`signoff/bedro_mirror.toml`, `signoff/bedro_timing.toml`, `signoff/bedro_bias.toml`,
`signoff/bedro_latch.toml`), which runs
the kit's KLayout DRC, LVS, extraction and one row on the block alone: the open-loop gain of the
comparator with a 50 nA bias (`benches/comparator_alone.sp`), the sigma of ichg/ithr over 30
samples (`benches/mirror_match.sp`), the match of the vc1 and vc2 ramps at code 13 with the same
100 nA (`benches/timing_alone.sp`), the reference current of the bias cell alone into one copy
of I (`benches/bias_alone.sp`), and the larger of the latch's delays from r to q and from s to q
(`benches/latch_alone.sp`). `make rules` measures two of the kit's rules on every GDS file with
the project's own script, `layout/rules.py`: LU.b (every part of an N+ area outside an N-well within
20 um of a substrate tie) and the wide-metal spacing of Metal1 to Metal5 and TopMetal2. `make
pictures` writes a picture of each drawn cell into `doc/`.

The macro bedro is assembled by `layout/bedro.py`, which places the five drawn leaves as cell
instances (the comparator twice) and the 23 kit cells of bedro_ready in one row, and wires them with
straight metal and vias typed in the script. Every leaf pin is read from the leaf's GDS labels.
`make macro` writes the layout, its LVS netlist `build/lvs/bedro.spice`, which is the top of
`spice/bedro.spice` without its wire estimates followed by the leaves' LVS netlists and the
kit-cell netlist of bedro_ready, and its LEF abstract `build/lef/bedro.lef` (`layout/lef.py`). The
datasheet gives the pins and the rules for placing the macro. The macro
measures 220.96 x 200.50 um (44,302 um2), which is 4,302 um2 or 10.8 % over the 40,000 um2 planned.
The leaves and the row alone take about 37,350 um2, and the rest is the ring, the wiring bands and
an empty corner under R2 beside the mirror. `make doc/bedro.png` draws it.

| Instance | Cell | Orientation | Lower left (um) |
|---|---|---|---|
| xtiming | bedro_timing | as drawn | 4.00, 28.40 |
| xcmpa | bedro_comparator | on its side, inputs at the left end | 6.02, 10.22 |
| xcmpb | bedro_comparator | on its side, mirror image of xcmpa, inputs at the right end | 78.85, 10.22 |
| xlatch | bedro_latch | mirrored left to right, between the comparators | 53.57, 13.70 |
| xready | 23 kit cells | one row 130.56 um long, mirrored top to bottom | 5.00, 3.10 |
| xmirror | bedro_mirror | as drawn | 170.98, 4.00 |
| xbias | bedro_bias | turned a quarter anticlockwise, above the mirror | 170.98, 73.73 |

vth leaves the top of R2 on TopMetal2, comes down over R2 and runs along the bottom of the timing
cell to the inverting inputs and to the mirror's ithr line. vc1 and vc2 come straight down on
TopMetal1 from their buses at the bottom of the timing cell onto the non-inverting inputs. A Metal5
sheet at vss lies under all three wherever they pass over the trim lines, the steering switches and
the wiring between the timing cell and the comparators. The nets of the logic row run on Metal3
tracks over its cells. Power enters on two loops of Metal1 to Metal4, vss outside over a substrate
tie and vdd inside. Lines cross the loops on Metal2 or Metal3 through gaps in those two layers,
while Metal1 and Metal4 go on.

| Pin | Layer | Edge | Position (um) |
|---|---|---|---|
| vss | Metal3, 8 um strap | bottom | x 144.56 to 152.56 |
| vdd | Metal3, 8 um strap | bottom | x 155.56 to 163.56 |
| clk | Metal3 | left | y 3.70 |
| en | Metal3 | left | y 4.20 |
| ready | Metal3 | left | y 4.70 |
| trim0 to trim4 | Metal2 | left | y 27.60, 27.00, 26.40, 25.80 and 25.20 |

The left edge between ready and trim4 is free for one more input. `signoff/bedro_macro.toml` runs
the kit's DRC, LVS and extraction on the macro and one row on the extracted macro alone, the
untrimmed frequency at code 13 from the one-period deck `benches/period.sp`, which must lie within
30 % of 32.768 kHz at every corner, and the LEF check. `make test` runs it beside the leaves'
configurations. LVS matches 670 devices and 10 ports, and extraction adds 3,441 fF of wiring. In the extracted macro
vth couples 0.09 fF in all to switching nets, and vc1 and vc2 1.13 fF each, nearly all of it inside
the timing cell to the trim lines and the gates of the steering switches.

| Corner | Untrimmed frequency at code 13, extracted macro, CI run of dc1da45 (kHz) |
|---|---|
| tt | 33.35 |
| ss_cold | 27.91 |
| ff_hot | 40.28 |

## Results

The figures below come from the CI run of revision dc1da45 (`.ci/run` on a clean clone, with an
empty HOME, on an 8-core machine), at the corner named in each column. tt is 1.2 V and 27 C, ss_cold
is ss, 1.08 V and 0 C with wcs passives, and ff_hot is ff, 1.32 V and 70 C with bcs passives. The
trim rows run every process corner at 1.2 V and 27 C, as the specification asks.

Three views are simulated. In the extracted core (`signoff run signoff/bedro.toml`), the five
analog leaves are their extracted layouts and bedro_ready is its kit cells, with the 10 fF
estimates of the top level. In the schematic view (`signoff run signoff/bedro.toml -D drawn= -D
netlist=build/xschem/{cell}.spice`) every leaf is its schematic with its wire estimates. The
extracted macro (`signoff run signoff/bedro_macro.toml`) is the whole layout of bedro, top-level
wiring included, with one row of its own. signoff labels the rows of `signoff/bedro.toml` "met on
the schematic" in both of its views, because bedro_ready is a schematic of kit cells in both. Every
row was met in every view, every planted fault was caught, and every configuration ended SIGNOFF
PASS. `signoff/pending` holds three rows of the project's own, the CPU and wall time of CI (see CPU
time) and the area of the macro.

| Figure (row) | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Error at the best code, trim (trim_accuracy) | ±1 % | extracted core | +0.26 % | -0.88 % | -0.27 % |
| Error at the best code, trim (trim_accuracy) | ±1 % | schematic | -0.56 % | -0.47 % | +0.36 % |
| Best trim code, trim (trim_code_margin, own row) | 2 to 29 | extracted core; schematic | 13; 14 | 3; 3 | 28; 28 |
| Drift over 0 to 70 C with that code, trim (temperature_drift; temperature_drift_aim, own row at ±0.5 %) | ±2 % | extracted core | -0.29 % | -0.23 % | -0.41 % |
| Drift over 0 to 70 C with that code, trim (temperature_drift; temperature_drift_aim) | ±2 % | schematic | -0.36 % | -0.30 % | -0.46 % |
| Drift over 1.08 to 1.32 V, line (supply_drift) | ±1 % | extracted core | -0.08 % | -0.03 % | +0.13 % |
| Frequency rise from code 13 to code 0, trim (trim_span_up, own row) | at least 18 % | extracted core | 24.84 % | 25.11 % | 24.47 % |
| Frequency fall from code 13 to code 31, trim (trim_span_down, own row) | at least 18 % | extracted core | 21.27 % | 21.43 % | 21.04 % |
| Untrimmed frequency at code 13, osc (function_typical) | 31.13 to 34.41 kHz | extracted core | 32.85 kHz | 27.46 kHz | 39.75 kHz |
| Untrimmed frequency at code 13, osc (function_typical) | 31.13 to 34.41 kHz | schematic | 33.08 kHz | 27.67 kHz | 39.99 kHz |
| Divided clock at the load flip-flop, osc (function) | 11.47 to 21.30 kHz | extracted core | 16.43 kHz | 13.73 kHz | 19.87 kHz |
| Duty cycle, osc (duty_cycle) | 45 to 55 % | extracted core | 49.97 % | 49.97 % | 49.97 % |
| Comparator, latch and buffer delay td, osc | budget 2 us | extracted core | 1.31 us | 1.57 us | 1.10 us |
| Rising clk edges of a run, osc (clock_running, own row) | at least 3 | both views | 3 | 3 | 3 |
| Frequency after a start with both capacitors above vth, osc at locked=1 (lockup_recovery, own row) | 22.94 to 42.60 kHz | extracted core | 33.28 kHz | 27.79 kHz | 40.21 kHz |
| Supply current, current (supply_current) | at most 1.2 uA | extracted core | 0.698 uA | | |
| Supply current once en has stopped the oscillator, disabled (disabled_current, own row at tt, printed at every corner) | at most 10 nA at tt | extracted core | 6.57 nA | 0.94 nA | 162.6 nA |
| Shortest clk pulse after en falls near a rising edge of q, share of its q high phase, stop (stop_pulse_share, own row) | at least 0.9 | extracted core | | 1.00001 | |
| First valid clock edge after a 100 us ramp, startup (startup_time) | at most 1000 us | extracted core | 266 us | 325 us | 211 us |
| Rise of ready after the start of the ramp, startup | | extracted core | 236 us | 288 us | 186 us |
| Reference settled within 5 %, bias (bias_startup) | at most 300 us | extracted core | 81 us | 67 us | 74 us |
| Reference current, bias | 50 to 200 % of 100 nA | extracted core | 96.6 nA | 76.7 nA | 128.1 nA |
| Frequency sigma/mean, 30 samples, mismatch (frequency_sigma) | at most 2 % | extracted core | 0.76 % | | |
| Frequency sigma/mean, 30 samples, mismatch (frequency_sigma) | at most 2 % | schematic | 0.73 % | | |
| Model against transistors, worst of five points, model (model_agreement) | ±1 % | extracted core | +0.07 % | +0.08 % | -0.21 % |
| Model against transistors, worst of five points, model (model_agreement) | ±1 % | schematic | -0.04 % | -0.01 % | -0.15 % |
| Comparator offset sigma, 30 samples, offset (offset_sigma, stretch) | at most 3 mV | extracted core | 1.50 mV | | |
| Comparator offset sigma, 30 samples, offset (offset_sigma, stretch) | at most 3 mV | schematic | 2.27 mV | | |
| Period jitter, estimate from .noise, noise (jitter, stretch) | at most 0.1 % | extracted core | 0.054 % | 0.058 % | 0.049 % |
| Comparator open-loop gain in the oscillator's bias, gain (comparator_gain, own row) | at least 40 dB | extracted core | 44.23 dB | 43.99 dB | 43.93 dB |
| Logic testbench failures and unknown outputs, logictb (logic_bench, logic_reset) | 0 | model | 0 and 0 | | |
| Worst setup and hold slack of the routed logic, flow (logic_setup_slack, logic_hold_slack) | at least 0 ns | routed logic | 0 ns and 0.135 ns | | |
| Detailed-route violations, flow (logic_route) | 0 | routed logic | 0 | | |
| Comparator alone, open-loop gain, comparator (comparator_alone_gain, own row of bedro_comparator.toml) | at least 40 dB | extracted | 44.23 dB | 43.78 dB | 43.99 dB |
| Sigma of ichg/ithr, 30 samples, mirrormc (copy_ratio_sigma, own row of bedro_mirror.toml) | at most 0.65 % | extracted | 0.30 % | | |
| vc2 against vc1, ramp time at code 13 with the same 100 nA, timing (ramp_match, own row of bedro_timing.toml) | ±0.3 % | extracted | +0.17 % | +0.15 % | +0.23 % |
| Reference current of the bias cell alone, biasalone (bias_alone_current, own row of bedro_bias.toml) | 60 to 150 nA | extracted | 96.4 nA | 76.7 nA | 127.7 nA |
| Larger of the delays from r to q and from s to q, latch (latch_alone_delay, own row of bedro_latch.toml) | at most 10 ns | extracted | 2.07 ns | 4.07 ns | 1.17 ns |
| Untrimmed frequency at code 13, period (macro_frequency, own row of bedro_macro.toml) | 22.94 to 42.60 kHz | extracted macro | 33.35 kHz | 27.91 kHz | 40.28 kHz |

The setup slack of 0 ns is time that the gate latch borrows: the synchronised en reaches it 0.83 ns
after the falling edge of q opens it, against 15258 ns that it could borrow before it closes. The
offset sigma of the extracted core is low for its seed: the same bench gives 2.68 and 2.90 mV with
seeds 2 and 3, and the seed's draws moved when the bias cell gained its dummies (2.44 mV on
revision 8e80e43). With the latch extracted, td grew by about 60 ns, mostly from the 1.5 fF of
wiring that each comparator output now drives inside the latch, and the frequency at code 13 fell
by 0.4 %. tt lands 0.26 % fast on code 13 in the extracted core and 0.56 % slow on code 14 in the
schematic view. ss_cold lands 0.88 % slow on code 3 in the extracted core, because it falls between
codes 2 and 3, whose step is 1.8 % at that end of the trim. The drift over temperature is split
into its terms in the datasheet. At ff_hot it came from -1.34 % down to -0.45 % once the split had
found the leakage of the latch's input pull-downs and of the timing switches, both now stacks of two
devices.

The drawn cells pass the kit's KLayout DRC with no error and match their schematics in LVS
(28 devices and 6 ports for bedro_comparator, 63 and 7 for bedro_mirror, 99 and 14 for
bedro_timing, 108 and 8 for bedro_bias, 34 and 11 for bedro_latch, and 670 and 10 for the macro).
Extraction adds 42.6 fF to bedro_comparator, 175.9 fF to bedro_mirror, 1513.8 fF to bedro_timing,
738.5 fF to bedro_bias, 19.9 fF to bedro_latch and 3441.4 fF to the whole macro of wiring. `make
rules` counts zero LU.b and wide-metal spacing violations in all five leaves and the macro. Each
configuration ends SIGNOFF PASS.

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
44.19 dB at tt on the extracted comparator, biased by the reference and its extracted mirror (CI run
of revision 9a3f7e7), so the prediction is 1.3 dB low. The NMOS curves stop at L = 10 um and stand in
for the 20 um stacks. The tail carries 52.4 nA at tt, where the sizing assumed 50 nA, in a scratch
copy of the offset bench on the extracted cells, outside CI (`doc/failures/mirror-sink-dibl.md`).

## Set-up and runs

The project needs `signoff`, the sign-off command installed on these machines, with ngspice,
xschem, KLayout, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`) and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `make
plots` installs matplotlib into a virtual environment under `build/` where Python lacks it. The last
line of a
`signoff run` is its verdict: only `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make osc` | main job: builds the netlists, the start-up logic and the drawn layouts, and runs the whole circuit at the typical corner (`signoff sim signoff/bedro.toml osc --corner tt`) |
| `make test` | builds everything, runs the unit tests and the own rule check, then `signoff run` whole on the configurations of the four drawn cells side by side, each on a quarter of the cores, then `signoff/bedro.toml` on the extracted view and, side by side with it, once more on the schematics (`-D drawn= -D netlist=build/xschem/{cell}.spice`), each on half of the cores. The logs are printed one after the other. |

`.ci/run` checks the tools, installs what is missing, runs `make osc` on its clean clone and then
`make test`. Every bench runs one ngspice process at a time, so that no more ngspice runs than cores
go at once. Other targets: `make gmid` (gm/ID and
Early-voltage curves), `make unit` (unit tests only), `make layout` and `make rules` (drawn cells and
the own rule check), `make pictures` (layout pictures in `doc/`), `make crossings` and `make outside`
(runs kept out of CI, recorded in `doc/design_review.rst`), `make mismatch200` (200 mismatch
samples of the whole circuit at tt), `make coefficients` (the tt coefficients of the model, committed
for the logic testbench), `make model-records` (the model bench at the three corners and the model
swept over every code, supply and temperature), `make allcodes` (every trim code on transistors at
tt), `make corner-records` (supply current with en high and low, the leakage of each leaf once
disabled and a 1 ms supply ramp at every corner) and `make plots` (the datasheet's plots from the
model records and the code sweep). Their results are recorded in
`doc/datasheet.rst`.

## Model and logic

`model/bedro.sv` is the real-number model of the macro, with the start-up logic's RTL inside it.
`model/coefficients.py` is the model bench: at each corner it simulates bedro_bias, bedro_mirror,
bedro_timing, bedro_comparator and bedro_latch for the model's coefficients, runs the model in
Icarus and the whole circuit on transistors at codes 0, 13 and 31 at the corner and at code 13 at
0 C and 70 C (1.2 V), and prints the worst error of the five points (row model_agreement). `logic/bedro_tb.sv` is the self-checking testbench of the start-up logic
around the model (`logic/logictb.sh`, rows logic_bench and logic_reset), and `logic/flow.sh` runs
bedro_ready through the kit's stock OpenROAD flow (rows logic_setup_slack, logic_hold_slack and
logic_route). `logic/synth.tcl` and `logic/spice.py` write the synthesised gate netlist as the SPICE
subcircuit of the transistor-level top. The datasheet, `doc/datasheet.rst`, describes both.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Each must
turn a passing item into a failing one.

| Fault | Configuration | Caught by |
|---|---|---|
| latch input pull-downs gated by rst_n instead of reset (`latch_pulldown_polarity.patch`) | bedro | clock_running row: with en high the pull-downs hold r and s low and the oscillator stalls, so the osc bench counts no rising clk edge against the 3 of the row (with the tail references pulled up, the slip no longer moves the disabled current) |
| switch at the foot of R1 with its gate on vdd, in the schematic and the layout of bedro_bias alike (`bias_foot_switch_on.patch`) | bedro | disabled_current row: the 16 M2 units leak through R1 with en low, 19.0 nA at tt |
| comparator substrate ties drawn as N-well ties (`comparator_substrate_ties.patch`) | bedro_comparator | own LU.b count of `layout/rules.py` |
| trim3 and trim4 swapped where the top level wires the trim bus into bedro_timing (`top_trim_bits_swapped.patch`) | bedro | function_typical row: code 13 runs as code 21, about 11 % slow; the model, whose coefficients come from bedro_timing alone, no longer agrees either |
| ready raised one edge early, the count compared with 2 (`ready_one_edge_early.patch`) | bedro | logic_bench row: the logic testbench sees ready on the fifth and clk on the sixth rising edge of q |
| vth stack onto the mirror's threshold copy without its via2 (`macro_ithr_via_missing.patch`) | bedro_macro | lvs: the mirror's ithr line is left apart from vth |

## CPU time

The whole of `.ci/run` must stay within 160 CPU-minutes and 20 minutes on 8 cores, so that a
machine with two cores finishes within CI's 120 minutes. Neither bar is held reliably on this
session's 8-core machine, and `signoff/pending` lists both (rows ci_cpu_minutes and
ci_wall_minutes). Clean-clone runs with an empty HOME, after `make osc`, measured with `/usr/bin/time
.ci/run`, took 150.2 CPU-minutes and 26 min 54 s on revision dc1da45, and 161.7 CPU-minutes and
25 min 57 s on revision d445619. The last run, on revision 7663292, took 163.1 CPU-minutes and
25 min 48 s. The same runs take up to a fifth
longer from one clean-clone run to the next, and five runs of nearly the same code took 150 to 173
CPU-minutes (`doc/failures/ci-cost-drawn-core.md`). Revision b3cb958, before the latch and the macro
were drawn, took 144.0 CPU-minutes, and revision bc6dd70, with the tight step control on every run,
204.6 CPU-minutes.

Most of a whole-circuit run is spent in steps of a few picoseconds across the edges of the latch,
the start-up logic and the load flip-flop. Every whole-circuit deck is therefore run first with a
looser step control (reltol=3e-5, trtol=7, 1e15 ohm node shunts), which takes about half the time
points, and run again with its own reltol=1e-5 and trtol=1 when ngspice stops with 'timestep too
small' (`benches/trim.py`, `benches/whole.py`). The two settings agree within 0.03 % on every
figure checked (`doc/failures/ci-cost-drawn-core.md`). The looser setting fails when a long step
runs into a latch flip, and it does so more often with the latch extracted, whose internal nodes
carry less capacitance than the schematic's 2 fF estimates: 21 runs of the extracted core, its
planted faults included, fell back in the run of d445619, against 2 in the schematic view, and the
first attempts of those 23 runs cost 24.5 minutes. A second looser setting (reltol=1e-5, trtol=7) is
tried before the tight one, and the period decks end 20 ns after their last falling clk edge.

Every bench runs one ngspice process at a time, and the two views of `signoff/bedro.toml` share the
cores, five eighths for the extracted core and the rest for the schematic view, so no more ngspice
runs than cores go at once. The table gives the minutes of ngspice runs of
each bench in the run of d445619, from the times of the files in its run folders, first attempts
that fell back included.

| Bench | Runs | Extracted core | Schematic view |
|---|---|---|---|
| startup, 9.5 periods after the first clk edge | 3 | 26.5 | 8.9 |
| mismatch, one period, 30 samples | 30 | 16.5 | 11.6 |
| model, five transistor runs of one period and 15 block runs a corner | 60 | 10.9 | 9.1 |
| trim, codes 0, 13 and 31, the search, 0 C and 70 C | 18 | 9.5 | 7.7 |
| osc, three rising edges, locked=0 and locked=1 | 6 | 6.8 | 3.8 |
| line, code 13, the search, 1.08 V and 1.32 V | 13 | 5.8 | 5.4 |
| stop, four runs | 4 | 3.4 | 2.6 |
| disabled | 3 | 2.8 | 2.8 |
| offset, 30 samples | 30 | 2.3 | 2.1 |
| bias, noise, gain | 9 | 1.5 | 1.3 |
| current, one period | 1 | 0.5 | 0.3 |
| total of the benches | | 86.5 | 55.6 |

The extracted core's start-up runs are the longest, because all three fell back: at ss_cold the
first two attempts stopped after 227 s and 217 s before the run with the tight setting. The rest of
the CPU time, about 20 minutes, is `make osc` at the start of the run, the build, the unit tests,
the own rule check, the four planted faults of each view and the configurations of the five drawn
cells and of the macro, which run side by side on one core each. The macro's DRC and its three
one-period runs are the longest of those.

## Runs outside CI

`make crossings` runs the shortest bench of each block (bias, gain, offset, mirror_match and osc) at
four crossings of the specification's ranges: ss at 0 C and 1.32 V, ff at 70 C and 1.08 V, and ss
and ff transistors each with the passives of the other extreme. On revision fd96e33, with the
comparator, mirror, timing and bias cells extracted, every row of `benches/crossings.toml` was met.
The figures are in `doc/design_review.rst`, and an earlier run found the sink fault C1 recorded
there.

`make outside` runs two benches of `benches/outside_ci.toml`. The mirror schematic alone over 30
mismatch samples gives a sigma of ichg/ithr of 0.35 % and of ibias1/ibias2 of 0.57 % at tt (revision
55d4d7d). With the supply settled and en raised at 200 us, bias_ok rises 11.6, 15.6 and 9.1 us after
en, and the reference current settles within 5 % 26.1, 30.2 and 23.4 us after en at tt, ss_cold and
ff_hot (schematic, revision 9a3f7e7, before the mirror change; not run again).

`make mismatch200` runs the mismatch bench of the extracted core over 200 fixed-seed samples at tt.
On revision fd96e33, with the four drawn cells extracted, every sample ran to the end. The
frequency sigma/mean was 0.67 % (32.21 to 33.53 kHz), the duty cycle 49.19 to 50.81 % and td 0.94
to 1.68 us, in 180 minutes of ngspice runs (27 min of wall time with seven runs at a time). On revision e05190d, before the charge tolerance, samples 47, 154 and 181 had
stopped with 'timestep too small'.

The drift over temperature is split into its terms by `signoff sim benches/records.toml driftsplit
--corner tt,ss_cold,ff_hot` (`benches/drift_split.py`), which holds one group of devices at 27 C at a
time. The split of revision fd96e33 is in the datasheet.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschemrc |
| spice/ | hand-written top level bedro.spice and its estimated wire loads bedro_wires.spice |
| layout/ | drawing scripts of bedro_comparator, bedro_mirror, bedro_timing, bedro_bias and bedro_latch, the assembly script of the macro `bedro.py`, the LEF writer `lef.py`, the own rule check and the picture script |
| benches/ | ngspice decks and their shared fixtures (the whole circuit from its steady start in `oscillator.sp`, one period in `period.sp`, the disabled state in `stopped.sp`), the runner of the whole-circuit decks with its fallback step control, the trim search, the drift split, the stop bench, the writer of the top level with supply ammeters for the leakage records, the CPU-time script and the configurations of the runs kept out of CI |
| meas/ | measurement code used by the benches |
| sizing/ | gm/ID and Early-voltage decks and the comparator sizing script |
| signoff/ | configurations, the corners of the drawn blocks, the locked limits copy and the pending list |
| tests/ | unit tests with their cases, and the planted faults in `faults/` |
| logic/ | bedro_ready, its synthesis script and SPICE writer, the writer of the steady-start state of its flip-flops, its testbench and the flow script with its configuration |
| model/ | real-number model, the coefficient bench, the measurement and sweep testbenches, the records and plot scripts, and the committed tt coefficients |
| doc/ | datasheet (`datasheet.rst`), design review table (`design_review.rst`), design-failure notes (`failures/`), pictures of the drawn cells and the datasheet's plots |

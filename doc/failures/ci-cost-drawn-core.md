# CI over its CPU budget with the drawn core

## Failure

The first clean-clone run of `.ci/run` with bedro_timing and bedro_bias drawn and extracted (revision f375f07, 8 cores, empty HOME, `/usr/bin/time -v .ci/run`) passed every configuration but took 261 CPU-minutes (15574 s of user and 93 s of system time) and 36 min 27 s, against 160 CPU-minutes and 20 minutes. The benches of `signoff/bedro.toml` took 125 minutes of ngspice runs in the extracted view and 119 in the schematic view, with start-up (28), mismatch (27), model (20) and trim (14) the largest, and the faults 8 more.

## Cause

The machine is slower, not the circuit. One period of the whole circuit at tt (the mismatch bench's deck, one run on the idle machine) took 52.5 CPU-seconds on the cells of revision 8e80e43 with the default solver and 47.5 s with KLU, where the CI run of revision 1da95ce had spent 28 s a sample. The same deck on the cells of revision 1d73574, with all four cells drawn, took 40.3 s with KLU. The drawn core therefore costs no more a run than the old one (its dummies take about 15 % of a run, and KLU gives back 18 %), while this machine runs the same decks about 1.9 times slower than the one that measured 138.5 CPU-minutes.

Most of a run is spent at the clock edges. Of the 2015 time points of that period, 1468 lie in three clusters of about 0.5 us around the edges of q and clk, most of them steps of 1 to 30 ps across the edges of the kit's logic cells and the load flip-flop, whose timing sets no figure.

## Tried and not kept

The cost is in the step control, so looser truncation-error settings were tried on the whole-circuit decks (oscillator, start-up, disabled and stop) and the model's block decks. On the period above:

| Solver | CPU time | Time points | Frequency | td |
|---|---|---|---|---|
| trtol=1, reltol=1e-5 (kept) | 40.3 s | 2015 | 32.9833 kHz | 1.2452 us |
| trtol=3, reltol=1e-5 | 34.9 s | 1534 | 32.9837 kHz | 1.2450 us |
| trtol=7, reltol=1e-5 | 30.0 s | 1264 | 32.9844 kHz | 1.2446 us |
| trtol=7, reltol=2e-5 | 28.5 s | | 32.9854 kHz | 1.2441 us |
| trtol=7, reltol=3e-5 | 23.0 s | 1004 | 32.9861 kHz | 1.2438 us |
| trtol=7, reltol=3e-5, chgtol=1e-14 | 12.1 s | 560 | 33.1549 kHz | 1.1644 us |

Neither of the two cheapest safe-looking settings held. With trtol=7 and reltol=3e-5 the extracted view of `signoff/bedro.toml` (`signoff run signoff/bedro.toml -j 8`) lost the stop bench's run with en falling 2 ns before a rising edge of q at ss_cold to 'timestep too small' at 65.85 us, node vdd. With trtol=7 and reltol=1e-5 that run went through, but the mismatch bench run at ss_cold as a check (`signoff sim signoff/bedro.toml stop mismatch startup --corner tt,ss_cold,ff_hot`) lost samples 18, 21 and 30 to 'timestep too small' at node vdd. With trtol=1 samples 18 and 21 ran to the end and sample 30 stopped again, so sample 30 at ss_cold fails with the settings of CI as well. CI runs the mismatch bench at tt only, where all 30 samples and all 200 of `make mismatch200` run. A larger largest step (500 ns and 1 us in place of 100 ns) saved nothing, and the looser charge tolerance moved the frequency by 0.5 %. The decks keep trtol=1 and reltol=1e-5, and the budget stays unmet on this machine, listed in `signoff/pending`.

The CI run of revision 2a079c2, whose circuits and benches are those of f375f07, took 212.9 CPU-minutes (12704 s of user and 72 s of system time) and 30 min 20 s, so the time of one run on this machine varies by about a fifth.

## Fix

The looser step control is kept for a first attempt only. `benches/trim.py` runs every whole-circuit deck with reltol=3e-5, trtol=7 and 1e15 ohm node shunts (rshunt) appended before its control section, and when ngspice stops with 'timestep too small' or 'transient solution failed' it runs the deck again unchanged, with its own reltol=1e-5 and trtol=1. The trim, line, model and stop benches already ran their decks through it, and `benches/whole.py` now runs the osc, current, mismatch, startup and disabled decks the same way, so every whole-circuit run of `signoff/bedro.toml` takes about half the time points unless it fails.

The failures of the looser setting are rare but real. A check of the extracted view on revision 04bcf1b with the looser setting alone (`signoff sim signoff/bedro.toml mismatch stop startup --corner tt,ss_cold,ff_hot --samples 30`, stopped after the mismatch and start-up runs and part of the stop runs) lost mismatch samples 13 at tt and 24 at ss_cold, the start-up run at ss_cold and two stop runs at tt to 'timestep too small', each at node vdd. Every one of them ran to the end when made again with the tight setting. A 1e12 ohm shunt cut the failures but did not end them (one of 23 mismatch samples at ss_cold), and it adds up to about 3 nA to the supply current through the thousands of internal nodes, so the shunt stays at 1e15 ohm (about 3 pA). With the 1e15 ohm shunts mismatch sample 30 at ss_cold, which stopped with the tight setting, has an operating point. Its failure was at the operating point ('transient solution failed', with nan on every node), not at a time step as the section above says, and a noise node of a PSP transistor was reported singular there.

The looser runs agree with the tight ones. At tt on the extracted core, the supply current was 0.68864 uA against 0.68845 uA, the locked start gave 33.423 kHz against 33.421 kHz and the disabled current 6.5598 nA against 6.5596 nA, and the divided clock stayed at exactly half the clock (`signoff sim` of the current, osc and disabled benches on revision b3cb958 and its successor, against runs with the tight setting).

The clean-clone run of revision b3cb958 (empty HOME, after `make osc`, `/usr/bin/time .ci/run`) passed every configuration in 144.0 CPU-minutes (8582 s of user and 61 s of system time) and 21 min 53 s. Eight runs fell back to the tight setting: the start-up runs at ss_cold in both views and at ff_hot in the schematic view, the stop run 2 ns after the edge at ss_cold in both views, the model's code 31 transistor run at ff_hot, mismatch sample 13 at tt and the line run at code 28 and 1.08 V at ff_hot. Their first attempts cost 9.3 CPU-minutes, 5.6 of them in the start-up runs. The wall time stays above 20 minutes, because the longest start-up run with its fallback takes about 11 minutes on one core of the four that each view has.

With the latch drawn and extracted (revision dc1da45), the looser setting fell back far more often in the extracted core: 21 runs there, its planted faults included, against 2 in the schematic view, among them all three start-up runs and 7 of the 30 mismatch samples. In the mismatch samples that were traced, the last steps before the failure were 5 to 20 ns long and the last accepted one carried the whole falling edge of clk and the load flip-flop's clock nodes, so the looser step control runs into a latch flip with too long a step. The schematic latch has a 2 fF estimate on every internal net, which slows its edges enough for the step control to see them coming. The same seven samples made again with reltol=1e-5 and trtol=7 fell back once, and with 1e-18 F on every node (cshunt) twice. The clean-clone run of dc1da45 took 150.2 CPU-minutes and 26 min 54 s, 17 CPU-minutes of it in the first attempts of the 23 runs that fell back.

Revision fa81ca9 added the second looser setting (reltol=1e-5, trtol=7), tried before the tight one, and gave the extracted core five eighths of the cores. Two shorter period runs were tried after it. Ending the period decks 20 ns after their last falling clk edge in place of 1 us, since the divided clock follows only rising edges, cut their time points by 5 % and left every figure of the current and mismatch benches unchanged to the last printed digit, so it was kept (revision d445619). Starting c1 at 0.2 V in place of 0.1 V, which halves the ramp before the first edge, moved the frequency of mismatch sample 1 by +0.04 %, so it was not kept: vth settles through R2 and its 2 pF with a time constant of about 6 us, and the shorter first ramp leaves it less settled at the edges that are measured. Starting the start-up runs with the second setting (revision 1ad31b0), because the first had stopped every start-up run of the extracted core, saved 4.2 minutes there but cost 5.6 more in the schematic view, where the first setting had held, so it was reverted.

## Result

The budget is not held reliably on this machine. Clean-clone runs of `.ci/run` (empty HOME, after `make osc`):

| Revision | CPU-minutes | Wall time | Runs that fell back | Their first attempts |
|---|---|---|---|---|
| b3cb958, latch a schematic | 144.0 | 21 min 53 s | 8 | 9.3 CPU-minutes |
| dc1da45, latch and macro drawn | 150.2 | 26 min 54 s | 23 | 17.2 CPU-minutes |
| fa81ca9, second looser setting | 173.3 | 27 min 0 s | 23 | 26.3 CPU-minutes |
| d445619, shorter period runs | 161.7 | 25 min 57 s | 23 | 24.5 CPU-minutes |
| 1ad31b0, start-up from the second setting (reverted) | 171.6 | 27 min 17 s | 21 | 19.4 CPU-minutes |
| 7663292, the code of d445619 with a solver stop of the tight setting failing the run | 163.1 | 25 min 48 s | | |

The same runs take up to a fifth longer from one clean-clone run to the next: the offset bench, which never falls back, took 1.7, 2.5, 2.3 and 2.3 minutes in the extracted core of the last four runs. The fallbacks are the same in every run, and most of them are in the extracted core. The last run, of revision 7663292, is the landed code.

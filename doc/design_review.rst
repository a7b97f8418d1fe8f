Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by reading and arithmetic. A second reading of the plan and
the specification later added S1 and S2, and the runs at the crossings of the ranges added C1. The
start-up logic changed the architecture: en now reaches the reference and the latch through run,
which bedro_ready drives, and bedro_bias pulls the comparator tail references up while disabled.
That change was reviewed by a reviewer with no part in it, who had the specification, the plan and
the change, read the netlists and ran scratch transients of the whole circuit. The review added A1
to A3. A later review read the landed design as a designer would and ran it outside the project's
benches (a clean-clone CI run, the whole circuit at further corners, en edges and disabled states),
then read the plan for the work beyond the specification. It added D1 to D5 and P1. Each finding
below is kept with its failing case, its severity, the fix (or the reason for none) and the bench,
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply ramps with en high from time zero. Nothing resets the latch or the start-up logic, so
       they take whatever state the ramp leaves.
     - serious
     - Internal reset rst_n = en and bias_ok, with bias_ok from a current detector in bedro_bias.
       It forces q low, holds the latch inputs low and clears both timing capacitors.
     - startup bench (en tied to the supply ramp, every corner). Outside CI, en raised after the
       supply settled (``benches/bias_late_en.sp``, ``make outside``, schematic): bias_ok rose 11.6, 15.6 and 9.1 us after en and the current settled within 5 % 26.1, 30.2 and 23.4 us after en at tt, ss_cold and ff_hot. Logic testbench (``logic/bedro_tb.sv``, row logic_reset): a second macro with en high from time zero starts, raises ready on the sixth edge and shows no unknown output (``signoff sim signoff/bedro.toml logictb`` on revision c3688e4: 0 failures in 5336 checks, 0 unknown outputs).
   * - R2
     - A dead reference settles to leakage, and an oscillator that stops late matches its own last
       periods, so rows with only a max pass on a printed zero.
     - serious
     - Every measurement in ``meas/`` fails and prints nothing on a missing, truncated or garbled
       file, too few edges, or a clock that has stopped. The bias figure needs a final current of
       50 % to 200 % of 100 nA and a flat tail. The start-up figure needs eight settled periods.
     - ``tests/test_meas.py``: stopped oscillator, too few edges, truncated, garbled and
       out-of-order files, dead reference, wrong sign, each of which must fail.
   * - R3
     - At tt the comparator delay is near 1.6 us, not 1.2 us, which moves the untrimmed frequency
       and eats trim span.
     - serious
     - td budgeted at 1.6 us (at most 2 us). Cmin set from the measured td so that tt lands near
       code 13.
     - osc bench prints td_us at every corner (1.22, 1.50 and 1.07 us at tt, ss_cold and ff_hot on
       the extracted core, CI run of revision 9a3f7e7). trim bench prints the best code at every
       corner (13, 2 and 28 on the extracted core, 13, 2 and 29 on the schematics). The model bench
       prints td_us of code 13 at every corner from its comparator runs.
   * - R4
     - The ithr and ichg copies at gm/ID near 8 and 2 to 4 um2 give a ratio sigma of 1.2 to 1.7 %.
     - serious
     - Copies of 180 um2 each, series stacks of 10 um devices, separate instances. The first cut
       at W/L = 1.6 still gave 0.83 %, so the unit moved to W/L = 0.2 (``doc/failures``).
     - frequency_sigma row (30 samples): 0.56 % on the extracted core and 0.92 % on the schematics.
       Outside CI, 200 samples of the extracted core (``make mismatch200``): 0.69 %.
       copy_ratio_sigma row of ``signoff/bedro_mirror.toml``: 0.36 % on the extracted mirror. Outside
       CI, the same bench on the schematic gives 0.40 % (``make outside``).
   * - R5
     - With M2's bulk at the substrate, R1 = 0.7 Mohm gives 77 nA, not 100 nA.
     - serious
     - M2's bulk at vss. In this kit 72 mV appear across R1, not 54 mV, so 540 kohm gave 133 nA
       and R1 became 720 kohm (``doc/failures``).
     - bias bench prints iref_na beside settle_us at every corner.
   * - R6
     - The ready edge was counted three ways.
     - moderate
     - Two synchroniser edges and four counted edges.
     - Logic testbench (row logic_bench): ready on the sixth and the first clk edge on the seventh
       rising edge of q after every release, with en raised from low and from time zero and after
       every restart, 0 failures in the run of revision c3688e4 named under R1. The planted fault
       ready_one_edge_early is caught by that row.
   * - R7
     - No spare trim code at ff_hot, because td does not scale with C.
     - moderate
     - Unit of 2 % of Cmin and nominal code 13 (with R3).
     - trim bench codes at every corner, and the own rows trim_span_up and trim_span_down (codes 0
       and 31 against 13, at least 18 % each, every corner): 23.8 to 24.1 % and 21.0 to 21.2 % on
       the extracted core. The logic testbench checks that the model's frequency falls with every
       code and spans at least 18 % each way at 1.2 V 27 C, 1.08 V 0 C and 1.32 V 70 C.
   * - R8
     - The CPU budget left out the start-up and mismatch runs.
     - moderate
     - Start-up runs end 9.5 periods after the first clk edge, other transients start near steady
       state and end on their clk edges (P1).
     - CPU time per bench in the README, from the CI run.
   * - R9
     - The jitter estimate left out the thermal noise of the copies.
     - moderate
     - Both copies in the noise estimate, 2 pF on vth.
     - noise bench (stretch row).
   * - R10
     - A minimum-size NOR fed by the comparator's slow edge draws 55 to 165 nA, and with en low the
       comparator outputs can rest mid-rail.
     - moderate
     - Long-channel NOR inputs, and pull-downs on both latch inputs during reset.
     - current row. disabled_current row: supply current with en low, from a transient, at tt
       (6.8 nA on the extracted core in the CI run of 9a3f7e7, 7.19 nA with the start-up logic
       placed, ``signoff sim`` of the disabled bench at tt). The planted fault
       latch_pulldown_polarity gates the pull-downs with rst_n. It was caught by that row until the
       tail references were pulled up (A2), and is now caught by clock_running (D4).
   * - R11
     - The charging copy has about 0.5 V of headroom behind the steering switch, not 0.8 V.
     - minor
     - None needed, the copy still saturates. The steering switch bulk sits on its source.
     - osc and trim benches at ss_cold (1.08 V, 0 C).
   * - R12
     - The kit's clock-gate cells are dont_use in the flow.
     - minor
     - Latch and AND gate in the RTL.
     - ``logic/flow.sh`` runs the stock flow with CORNERS = slow fast and a 5 % derate (rows
       logic_setup_slack, logic_hold_slack and logic_route): 15257.6 ns, 0.139 ns and 0
       violations (``signoff sim signoff/bedro.toml flow`` on revision 3dfe06e). The gating check
       of the AND gate is not timed by the flow, see the datasheet.
   * - S1
     - Switches driven from both NOR outputs. With a slow reference, C2 passes vth during reset,
       so qb falls, both steering switches conduct, C1 passes vth too, and r = s = 1 holds
       q = qb = 0 after release.
     - serious
     - Every steering and discharge switch is driven from the buffered q and an inverter on it,
       never from the second NOR output. With q low, C1 is discharged, r falls and q rises, so
       the state cannot hold.
     - osc bench at locked=1: whole circuit started with both capacitors above vth and both NOR
       outputs low, row lockup_recovery at every corner.
   * - S2
     - The model would use one td(vdd, T) for every code, although a slower ramp delays the
       comparator more (about 1.4 % of period between code 0 and code 13), and its row compares
       only code 13.
     - moderate
     - td of the model depends on the trim code through comparator runs at each code's ramp slope
       (``model/coefficients.py``), and model_agreement prints the worst error over codes 0, 13
       and 31.
     - Closed. Model bench, row model_agreement at every corner: +0.013, -0.013 and -0.032 % at
       tt, ss_cold and ff_hot (``make model-records`` on revision 7e107aa, extracted view), and
       -0.032 to +0.013 % (extracted) and -0.029 to +0.016 % (schematic) in the CI run of revision
       934aaeb. td of
       codes 0, 13 and 31 at tt is 1.162, 1.222 and 1.291 us in its comparator runs.
   * - C1
     - At ff, 1.08 V and 70 C (a crossing of the ranges) each comparator tail sink drew about 100 nA
       against 50 nA, so 6 of 30 offset samples fell outside the bench's 25 to 100 nA bias guard.
       The 4u/4u sink sits at 0.6 to 1 V while its vbn diode sits at 0.07 to 0.14 V, and DIBL
       raised its current by 35 to 70 %.
     - moderate
     - Each sink became three stacks of three unit devices in series, same W/L
       (``doc/failures/mirror-sink-dibl.md``). The sink now carries 1.01 to 1.23 times I/2. The
       slower comparator moved the frequency at code 13 down by 1 %, so C1 and C2 were recentred.
     - ``make crossings``: row crossing_offset_sigma at every crossing, 30 of 30 samples.

   * - A1
     - With run = en or clk, en falling 0.35 to 0.65 ns before q rises at tt (1.2 to 1.8 ns at
       ss_cold) lets run fall, then clk rise and hold run up, and the reset ends that clk pulse
       after 0.4 to 1 ns. The load flip-flop toggled on it.
     - minor
     - The gate latch takes ready and en while q is low, and run = en or gate, so en low closes the
       gate before the next rising edge of q. A window of the gate latch's set-up time remains,
       because en is asynchronous, and the datasheet states it.
     - Superseded by D2: the window was measured by the stop bench (2.85e-6 of the q high phase at
       ss_cold on revision 580ae36) and closed by the en synchroniser.
   * - A2
     - With the tail references pulled up while disabled, the comparator outputs no longer float
       with en low, so the planted fault latch_pulldown_polarity moved the disabled current by
       0.004 nA only and no longer fails its row.
     - serious
     - None in the design, which is not made weaker for a fault. With en high the slip stalls the
       oscillator, and since D4 the stall is a figure that the own row clock_running fails.
     - disabled bench at tt on a patched copy of the second slip: 19.6 nA against 7.19 nA. The
       first slip is caught by clock_running (D4).
   * - A3
     - A die whose latch sticks with q high and the gate open keeps run high, so en cannot stop it.
     - minor
     - None needed. In a working circuit q is high for one half period at most. The datasheet says
       that en low takes effect at the end of a clk high phase.
     - Shown by the review only on a defective circuit (the slip of A2 with en high).
   * - D1
     - ff_hot, code 28 held, 0 to 70 C at 1.2 V: the extracted core drifted -1.04 %, the model
       -0.68 %. The model took each code's ramp capacitance at the corner's own supply and
       temperature, so the terms that it absorbs (leakage of the off switches, the kick-back of
       comparator a onto vth, the charge given at the swap) were held at that point, and
       model_agreement compared only that point.
     - moderate
     - The nominal code's effective capacitance is taken on the model's 3 by 3 grid of supply and
       temperature like the copy ratio, ithr and td, and scales every code. The model bench also
       compares code 13 at 0 C and 70 C (1.2 V), and model_agreement is the worst of its five
       points (``doc/failures/model-calibration-point.md``).
     - Row model_agreement: -0.04, +0.01 and -0.17 % (extracted) and -0.05, -0.01 and -0.19 % (schematic) at tt, ss_cold
       and ff_hot in the CI runs of revisions 5e60d2a and 6bb5771. For the case itself the model now gives
       -1.00 % against -1.04 % on the transistors (revision ea433f1, before the mirror change).
   * - D2
     - ss_cold, extracted core, ready high, en falling through 1 kohm with a 1 ns edge about 0.1 ns
       before a rising edge of q: a clk pulse of 0.2 ns reaching 0.99 V. The gate latch took the
       asynchronous en directly.
     - serious
     - en passes two flip-flops on the falling edge of q, reset by rst_n, and the gate latch takes
       ready and the synchronised en, which changes only while q is low. run stays en or the gate.
       The flow times the synchronised path (``doc/failures/clk-runt-on-disable.md``).
     - Stop bench (``benches/stop.py``, own row stop_pulse_share, at least 0.9 at ss_cold): en
       dropped 2 and 0.2 ns before and 2 ns after a rising edge of q on the whole circuit. It printed
       2.85e-6 on the earlier logic (revision 580ae36) and 0.999994 (extracted) and
       0.999995 (schematic) in the CI runs of revisions 5e60d2a and 6bb5771. Logic testbench: en at and
       around both edges of q, 6581 checks, no failure.
   * - D3
     - The disabled bench at ss_cold: the operating point with everything off did not converge,
       so the disabled current had no figure there.
     - moderate
     - The disabled state is reached from a running oscillator: en falls 2 us into a run from the
       steady start, and the current is taken 160 to 200 us later, once it has settled within 5 %
       or 0.1 nA. No operating point with everything off is needed.
     - Row disabled_current at tt and the printed stretch row disabled_current_corners at every
       corner: 6.68, 0.94 and 162.4 nA (extracted, tt, ss_cold and ff_hot, CI runs of revisions 5e60d2a and 6bb5771).
       The leakage of each leaf at ff_hot is in the datasheet (``benches/leakage.sp``).
   * - D4
     - The planted slip latch_pulldown_polarity holds r and s low with en high and stalls the
       oscillator. The osc measurement exited with an error, which signoff counts as a crash and
       not as a catch, so the fault stayed a listed miss.
     - moderate
     - meas/osc.py prints the count of rising clk edges of every complete run, and only that count
       when the clock gives too few edges, while a missing, cut or garbled file still fails. The
       own row clock_running holds it at 3 or more. The whole-circuit decks stop on clk edges and
       run a stalled circuit to their cap once.
     - Row clock_running at every corner. The fault latch_pulldown_polarity now names that row
       and is caught: clock_running fell from 3 to 0 rising edges at every corner in both views in the CI runs of revisions 5e60d2a and 6bb5771.
   * - D5
     - 200 samples of the mismatch bench at tt on revision e05190d lost samples 47, 154 and 181 to
       'timestep too small' at edges of the clock, while the 30 of CI passed.
     - moderate
     - chgtol=3e-15 in every whole-circuit deck. The default of 10 fC left the step across the
       latch flip, whose nodes hold 1 to 10 fF, almost unbounded. No tolerance is loosened
       (``doc/failures/timestep-mismatch-sample.md``).
     - ``make mismatch200`` on revision 0835277, whose decks and circuits are those of the final
       revision: all 200 samples ran to the end, sigma/mean 0.75 %, 32.14 to 33.23 kHz.
   * - P1
     - The CPU budget: 120 CPU-minutes is 15 minutes on 8 cores, not 20, and CI then spent about
       240 CPU-minutes. A later machine may have two cores.
     - moderate
     - The whole of .ci/run within 160 CPU-minutes and 20 minutes on 8 cores, from shorter runs
       (each whole-circuit run ends on its clk edges, start-up 9.5 periods after the first clk
       edge), a trim search predicted from codes 0, 13 and 31, the model's five transistor runs of
       one period, and one ngspice run a bench at a time with each view on half of the cores.
       No row, corner, sample or view is dropped.
     - The CI run of revision 1da95ce took 138.5 CPU-minutes and 19 min 7 s on 8 cores. With the
       timing and bias cells drawn, the CI run of revision 2a079c2 took 212.9 CPU-minutes and
       30 min 20 s on 8 cores of a machine that runs the same decks about 1.9 times slower. Looser
       step control alone stopped runs of the stop, start-up and mismatch benches, so every
       whole-circuit run now takes it first and runs again with the tight one when the solver
       stops. The CI run of revision b3cb958 on that machine took 144.0 CPU-minutes and 21 min 53 s.
       With the latch and the macro drawn, four runs took 150 to 173 CPU-minutes and about 26
       minutes, so neither bar is held reliably, listed in ``signoff/pending`` (rows ci_cpu_minutes
       and ci_wall_minutes, ``doc/failures/ci-cost-drawn-core.md``). The README gives the minutes
       of each bench.
   * - P2
     - The precision core could not be drawn as planned. R2 is six strips of 980 um and R1 four of
       350 um, C1 and C2 are single plates whose split into units changes their area and perimeter
       (LVS compares within 1 %) and adds about one trim step of side-wall capacitance.
     - serious
     - R2 drawn as 55 straight pieces joined in metal and R1 as four pieces folded by the PCell,
       each with dummies, the same pieces in the schematics. C1 and C2 drawn as 7u x 7u unit plates
       in both views, with the trim plates turned so that each bit's switch hangs on its top plate
       and each bit's plates grouped, which keeps the wiring of an off bit to 1 to 3 % of its
       capacitance. Cmin set again from the extracted ramps, 45 units, with the ramp wiring of the
       drawn cell (0.27 pF) as an estimate on vc1 and vc2 in the schematic.
     - DRC, LVS and the own rows of ``signoff/bedro_timing.toml`` (ramp_match) and
       ``signoff/bedro_bias.toml`` (bias_alone_current). Rows trim_accuracy, trim_span_up,
       trim_span_down and trim_code_margin (best code 2 to 29) in both views of
       ``signoff/bedro.toml``. ``doc/failures/timing-extracted-capacitance.md`` has the first
       arrangement, whose off bits kept 7 to 9 % of their capacitance. The logic's 23 kit cells
       are placed in one row by ``layout/bedro.py``, and ``signoff/bedro_macro.toml`` checks DRC,
       LVS and the LEF of the macro and its own row macro_frequency. The macro measures 44,302 um2,
       over the 0.04 mm2 of the fix, and is listed in ``signoff/pending`` (row macro_area).
   * - P3
     - LVS refuses the ideal 10 fF estimates of the top level, and a drawn leaf lost its estimates
       in the schematic view.
     - moderate
     - Every estimate of a leaf is a capa instance with lvs_ignore=open, and the Makefile netlists
       each leaf twice, into ``build/xschem/`` with its estimates and into ``build/xschem/lvs/``
       without them. Drawn cells are matched against the second and simulated as extracted. The top
       level's estimates are the subcircuit bedro_wires, which an LVS netlist of the top leaves out.
     - The schematic view of CI (``-D drawn= -D netlist=build/xschem/{cell}.spice``) simulates every
       leaf with its estimates. The five drawn cells pass LVS against the netlists without them, and
       the macro against ``build/lvs/bedro.spice``, the top without bedro_wires.
   * - P5
     - The drift aim was pinned on the wrong term: at ff_hot with code 28 the resistor alone gives
       about -0.8 % at 70 C, so stacked switches alone cannot reach 0.5 %.
     - moderate
     - The drift over 0 to 70 C was split into its terms by runs that hold one group of devices at
       27 C (``benches/drift_split.py``). R2 gives -0.72 % at 70 C at every corner and is
       partly cancelled by td, whose change with the reference current gives +0.76 %. The split
       found two terms that were faults: the leakage of the latch's input pull-downs at ff and 70 C
       (-0.74 %) and of the timing switches (-0.20 %), both cut by stacks of two devices.
     - Own row temperature_drift_aim (0 to 70 C within 0.5 %, every corner, both views). The split
       is recorded in the datasheet. ``doc/failures/latch-pulldown-leakage.md`` and
       ``doc/failures/timing-switch-leakage.md``.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges,
with ``make crossings`` (``benches/crossings.toml``) on revision fd96e33. bedro_comparator,
bedro_mirror, bedro_timing and bedro_bias are their extracted layouts, the latch and the start-up
logic their schematics. The corners are ss at
0 C and 1.32 V with wcs passives (ss_cold_hv), ff at 70 C and 1.08 V with bcs passives (ff_hot_lv),
ss at 0 C and 1.08 V with bcs passives (ss_bcs) and ff at 70 C and 1.32 V with wcs passives (ff_wcs).
ss at 0 C and 1.08 V with wcs passives is ss_cold, which CI runs. Each figure is held to a row of
the crossings configuration, and every row was met. The bias, gain and osc figures are single runs at
the nominal trim code 13, and the offset and mirror figures are sigmas over 30 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Bench, figure (row)
     - ss_cold_hv
     - ff_hot_lv
     - ss_bcs
     - ff_wcs
   * - bias, settling after the ramp (crossing_bias_startup, at most 300 us)
     - 68.9 us
     - 77.3 us
     - 79.7 us
     - 72.5 us
   * - bias, reference current
     - 80.9 nA
     - 123.1 nA
     - 93.7 nA
     - 105.5 nA
   * - gain, open-loop gain (crossing_gain, at least 40 dB)
     - 45.17 dB
     - 43.01 dB
     - 43.82 dB
     - 43.97 dB
   * - offset, sigma of 30 samples (crossing_offset_sigma, at most 3 mV)
     - 1.54 mV
     - 1.48 mV
     - 1.54 mV
     - 1.47 mV
   * - mirror_match, sigma of ichg/ithr (crossing_ratio_sigma, at most 0.65 %)
     - 0.31 %
     - 0.27 %
     - 0.31 %
     - 0.27 %
   * - osc, divided clock (crossing_function, 11.47 to 21.30 kHz)
     - 13.79 kHz
     - 19.99 kHz
     - 19.87 kHz
     - 13.82 kHz
   * - osc, untrimmed frequency
     - 27.58 kHz
     - 39.99 kHz
     - 39.75 kHz
     - 27.65 kHz
   * - osc, duty cycle (crossing_duty_cycle, 45 to 55 %)
     - 49.96 %
     - 49.96 %
     - 49.96 %
     - 49.96 %
   * - osc, comparator, latch and buffer delay
     - 1.49 us
     - 1.02 us
     - 1.24 us
     - 1.24 us

The offset sigmas are lower than those of the run on revision 70962c9 (2.74 to 2.89 mV) for the
same seeds. The bias cell now carries its 30 dummy devices in both views, ahead of the comparator
in the netlist, and that moves the draws of the fixed seed. The offset bench at tt gives 2.44 mV
on revision 8e80e43, 1.50 mV on revision 3d695d0, the same 1.50 mV there with the bias cell as its
schematic, and 2.68 and 2.90 mV with seeds 2 and 3 (``signoff sim signoff/bedro.toml offset
--corner tt --seed N``). The comparator is unchanged, so the change comes from the draws.

The first crossing run found C1 above. The untrimmed frequency is printed but held to no row at the
crossings, because the trim code is found at 1.2 V and 27 C.

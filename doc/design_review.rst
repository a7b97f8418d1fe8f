Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by reading and arithmetic. A second reading of the plan and
the specification later added S1 and S2, and the runs at the crossings of the ranges added C1. The
start-up logic changed the architecture: en now reaches the reference and the latch through run,
which bedro_ready drives, and bedro_bias pulls the comparator tail references up while disabled.
That change was reviewed by a reviewer with no part in it, who had the specification, the plan and
the change, read the netlists and ran scratch transients of the whole circuit. The review added A1
to A3. Each finding below is kept with its failing case, its severity, the fix (or the reason for
none) and the bench, test or run that covers it.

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

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges,
with ``make crossings`` (``benches/crossings.toml``) on revision 70962c9. bedro_comparator and
bedro_mirror are their extracted layouts, the other cells their schematics. The corners are ss at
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
     - 80.9 us
     - 80.0 us
     - 87.1 us
     - 77.3 us
   * - bias, reference current
     - 80.9 nA
     - 123.3 nA
     - 93.7 nA
     - 105.7 nA
   * - gain, open-loop gain (crossing_gain, at least 40 dB)
     - 45.16 dB
     - 42.93 dB
     - 43.83 dB
     - 43.93 dB
   * - offset, sigma of 30 samples (crossing_offset_sigma, at most 3 mV)
     - 2.89 mV
     - 2.74 mV
     - 2.89 mV
     - 2.74 mV
   * - mirror_match, sigma of ichg/ithr (crossing_ratio_sigma, at most 0.65 %)
     - 0.38 %
     - 0.33 %
     - 0.38 %
     - 0.33 %
   * - osc, divided clock (crossing_function, 11.47 to 21.30 kHz)
     - 13.61 kHz
     - 19.87 kHz
     - 19.85 kHz
     - 13.56 kHz
   * - osc, untrimmed frequency
     - 27.22 kHz
     - 39.74 kHz
     - 39.70 kHz
     - 27.12 kHz
   * - osc, duty cycle (crossing_duty_cycle, 45 to 55 %)
     - 50.00 %
     - 49.99 %
     - 50.00 %
     - 49.99 %
   * - osc, comparator, latch and buffer delay
     - 1.50 us
     - 1.06 us
     - 1.25 us
     - 1.30 us

The first crossing run found C1 above. The untrimmed frequency is printed but held to no row at the
crossings, because the trim code is found at 1.2 V and 27 C.

BEDRO 32.768 kHz relaxation oscillator
======================================

BEDRO is a 32.768 kHz relaxation oscillator for an always-on sleep timer, on IHP SG13G2 with
sg13_lv devices. A beta-multiplier reference sets a current of about 100 nA. One copy (ithr) flows
through R2 and sets the threshold vth, and an equal copy (ichg) charges one of two timing
capacitors until its comparator sees it cross vth. A NOR SR latch then swaps the capacitors, so each
half period is::

    t_half = R2 C(code) ithr / ichg + td(code, vdd, T)

where td is the delay of the comparator, the latch and its buffers. The current cancels, so the
frequency depends on R2 C, on the copy ratio and on td. A 5-bit trim adds capacitance to both timing
capacitors. The start-up logic bedro_ready counts the first edges after reset, raises ready and
gates the clock so that clk shows only whole periods.

Every figure below is tagged with its view and its run. Most come from the CI run of revision
2a079c2 and from the records of revision fd96e33, in which bedro_latch was still a schematic.
Figures of earlier revisions say so where they stand. "Extracted" means the extracted core, the
default view of ``signoff/bedro.toml``, with the leaves as extracted from their drawn layouts and the
top level's 10 fF wire estimates; in those runs bedro_latch and bedro_ready were schematics.
"Schematic" means every leaf as its schematic with its estimated wire loads. "Model" means the
real-number model ``model/bedro.sv`` with coefficients from block simulations at the named corner.
"Extracted macro" means the whole drawn macro with its top-level wiring
(``signoff/bedro_macro.toml``). The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 70 C, bcs passives).

With the latch drawn and extracted as well (CI run of revision dc1da45), td grew by about 60 ns and
the frequency at code 13 fell by about 0.4 %. The records below were not made again on that
revision. Its main figures, extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Frequency at code 13
     - 32.85 kHz
     - 27.46 kHz
     - 39.75 kHz
   * - td at code 13
     - 1.31 us
     - 1.57 us
     - 1.10 us
   * - Best code and its error at 1.2 V and 27 C
     - 13, +0.26 %
     - 3, -0.88 %
     - 28, -0.27 %
   * - Drift over 0 to 70 C with that code
     - -0.29 %
     - -0.23 %
     - -0.41 %
   * - Drift over 1.08 to 1.32 V
     - -0.08 %
     - -0.03 %
     - +0.13 %
   * - Model against transistors, worst of five points
     - +0.07 %
     - +0.08 %
     - -0.21 %
   * - First valid clk edge after a 100 us supply ramp
     - 266 us
     - 325 us
     - 211 us
   * - Supply current
     - 0.698 uA
     -
     -

ss_cold falls between codes 2 and 3, whose step is 1.8 % at that end of the trim, so its best
error is near the half step. The frequency sigma over 30 samples at tt is 0.76 % extracted and 0.73 %
schematic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - en
     - input
     - High runs the oscillator. Low stops it, clears both timing capacitors, holds clk and ready
       low and cuts the current to leakage.
   * - trim0 to trim4
     - input
     - Static trim code. Bit k adds 2^k units of 2 % of Cmin to each timing capacitor, so a higher
       code lowers the frequency. The nominal code is 13.
   * - clk
     - output
     - 32.768 kHz after trim, rail to rail. Low while disabled and until ready. Its first rising
       edge is the seventh rising edge of the latch after reset is released.
   * - ready
     - output
     - Rises on the sixth rising edge of the latch after reset is released.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
   * - Supply vdd
     - 1.08 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 70 C
   * - Load on clk and ready
     - 
     - one kit flip-flop input and 10 fF

Frequency and trim
------------------

The table gives the untrimmed frequency at codes 0, 13 and 31 on the whole circuit at each
corner's own supply and temperature, and at code 13 at 1.2 V and 0 C and 70 C, with the model's
error beside each. Both come from the model bench of ``make model-records`` on revision fd96e33
(extracted view for the transistors, model with the coefficients of the same corner). The model is
calibrated at the corner's own supply and temperature. The points at 1.2 V, 0 C and 70 C lie off
that point and show how far the model holds away from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code 0 at the corner, transistors
     - 41.189 kHz
     - 34.513 kHz
     - 49.658 kHz
   * - Code 13 at the corner, transistors
     - 32.981 kHz
     - 27.584 kHz
     - 39.885 kHz
   * - Code 31 at the corner, transistors
     - 25.958 kHz
     - 21.671 kHz
     - 31.482 kHz
   * - Code 13 at 1.2 V and 0 C, transistors
     - 33.000 kHz
     - 27.584 kHz
     - 40.128 kHz
   * - Code 13 at 1.2 V and 70 C, transistors
     - 32.871 kHz
     - 27.485 kHz
     - 39.932 kHz
   * - Model against transistors at codes 0, 13 and 31 at the corner
     - -0.050, +0.073, +0.055 %
     - -0.029, +0.077, +0.056 %
     - -0.194, +0.002, +0.020 %
   * - Model against transistors at code 13, 1.2 V, 0 C and 70 C (off the calibration point)
     - +0.081, +0.042 %
     - +0.076, +0.062 %
     - +0.076, +0.017 %
   * - Worst of the five (row model_agreement, within 1 %)
     - +0.081 %
     - +0.077 %
     - -0.194 %
   * - td at code 13, ramp runs of the model bench
     - 1.246 us
     - 1.490 us
     - 1.052 us

The duty cycle at code 13 is 49.96 % at every corner on the transistors (osc bench, CI run of 2a079c2). The
trim step is about 1.5 % of the period per code, and the span from code 13 is +24.2 to +25.1 %
(code 0) and -21.0 to -21.5 % (code 31) at 1.2 V and 27 C on the model of every corner, against
the 18 % that the trim rows require.

The next table holds the trimmed oscillator from the model sweeps of the same run: the best code at
1.2 V and 27 C, its error, and with that code held the change over 0 to 70 C at 1.2 V, over 1.08 to
1.32 V at 27 C, and the worst error from 32.768 kHz over the whole grid of supply and temperature.
The transistor figures beside the model's are those of the trim and line benches in the CI run of
revision 2a079c2 (extracted view).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Best code at 1.2 V, 27 C (model; trim bench on transistors)
     - 13; 13
     - 3; 3
     - 28; 28
   * - Its error from 32.768 kHz (model; transistors)
     - +0.72 %; +0.65 %
     - -0.47 %; -0.44 %
     - +0.22 %; +0.07 %
   * - Change over 0 to 70 C, 1.2 V (model; transistors, row temperature_drift)
     - -0.36 %; -0.33 %
     - -0.26 %; -0.27 %
     - -0.51 %; -0.45 %
   * - Change over 1.08 to 1.32 V (model at 27 C; transistors at the corner's temperature, row
       supply_drift)
     - -0.08 %; -0.07 %
     - -0.04 %; -0.03 %
     - +0.10 %; +0.12 %
   * - Worst error over 0 to 70 C and 1.08 to 1.32 V (model)
     - +0.85 %
     - -0.80 %
     - +0.46 %

Every corner's best code lies at least three codes inside the trim range, on both views (own row
trim_code_margin, 2 to 29). With the timing cell drawn, tt lands 0.65 % fast on code 13, because
Cmin is a whole number of unit plates (45) and one plate more would move the frequency by about 1.5 %. The
trimmed part stays within ±1 % over the whole range of supply and temperature at every corner on
the model.

Error budget
------------

The untrimmed error at code 13 is split into three parts at each corner's own supply and
temperature. The RC part is the change of the ramp R2 C ithr/ichg from its tt value, the delay part
the change of td from its tt value, and the centring the error of tt itself. The parts multiply to
the total. The offset part is the spread from the input offsets of the two comparators, each of
which moves its half period by Vos over the ramp slope. It uses 2.90 mV, the largest of three fixed-seed draws of
30 samples of the offset bench on the extracted cells: 1.50 mV with the seed of CI (CI run of
revision 2a079c2), and 2.68 and 2.90 mV with seeds 2 and 3 (``signoff sim signoff/bedro.toml offset
--corner tt --seed N`` on revision 3d695d0). The draws of one seed moved with the dummies that the
bias cell gained, and 2.44 mV was read on revision 8e80e43 with the same seed. The ramp and td come from the
model's coefficients (``make model-records``, revision fd96e33), the slope from the threshold over
the ramp time.

.. list-table:: Before trim, code 13
   :header-rows: 1

   * - Part (model)
     - tt
     - ss_cold
     - ff_hot
   * - Ramp R2 C ithr/ichg
     - 13.90 us
     - 16.62 us
     - 11.48 us
   * - td
     - 1.25 us
     - 1.49 us
     - 1.05 us
   * - RC spread
     - 0.00 %
     - -15.21 %
     - +19.01 %
   * - Comparator delay
     - 0.00 %
     - -1.35 %
     - +1.55 %
   * - Centring
     - +0.72 %
     - +0.72 %
     - +0.72 %
   * - Total
     - +0.72 %
     - -15.75 %
     - +21.72 %
   * - Offset, 1 sigma
     - 0.65 %
     - 0.75 %
     - 0.54 %
   * - Offset, 3 sigma
     - 1.96 %
     - 2.25 %
     - 1.62 %

The offset part alone, 0.65 % at tt, and the copy ratio (0.30 % % from row copy_ratio_sigma) add in
quadrature to 0.71 %, against a frequency sigma of 0.76 % over the 30 samples of the mismatch bench
(CI run of 2a079c2) and 0.67 % over the 200 samples of ``make mismatch200``. The sum lies above
the 200-sample figure because it takes the largest of the three offset draws, and it leaves out
the mismatch of the sinks and of R2, C1 and C2.

Trim at 1.2 V and 27 C removes the RC spread, the delay and the offset of each part together. What
remains is the quantization of the trim, the drift of the oscillator over supply and temperature,
and the change of the offset's share with temperature. vth follows the PTAT reference from about
0.26 V at 0 C to 0.33 V at 70 C while the offset stays, so the offset moves less of the period when
hot. That last row assumes an offset constant over temperature, which the model does not check.

.. list-table:: After trim at 1.2 V and 27 C
   :header-rows: 1

   * - Part (model)
     - tt
     - ss_cold
     - ff_hot
   * - Quantization, error of the best code
     - +0.72 %
     - -0.47 %
     - +0.22 %
   * - Temperature, 0 to 70 C
     - -0.36 %
     - -0.26 %
     - -0.51 %
   * - Supply, 1.08 to 1.32 V
     - -0.08 %
     - -0.04 %
     - +0.10 %
   * - Offset share, 3 sigma, 0 C and 70 C
     - +0.19 %, -0.25 %
     - +0.19 %, -0.25 %
     - +0.18 %, -0.27 %

Drift over temperature
~~~~~~~~~~~~~~~~~~~~~~

The change over 0 to 70 C at 1.2 V with each corner's best code is split into its terms by
``benches/drift_split.py`` (``signoff sim benches/records.toml driftsplit``). Each run holds one
group of devices at 27 C, by the kit's trise on every instance of the group, while the rest of the
circuit goes to 0 C or 70 C. A term's share is the change of the whole circuit less the change with
its group held. The reference and the mirror are held together, because a mirror whose halves sit
at different temperatures no longer copies, so their share is that of the reference current, which
acts through td, together with the copy ratio. The capacitors are no term, since the kit gives
cap_cmim 3.6 ppm/K, 0.02 % over 43 K. The shares add up to the whole within 0.04 %.

.. list-table:: Shares of the change from 27 C, at 70 C and at 0 C (extracted, revision fd96e33)
   :header-rows: 1

   * - Term, group held at 27 C
     - tt, code 13
     - ss_cold, code 3
     - ff_hot, code 28
   * - Whole circuit
     - -0.33, +0.06 %
     - -0.27, +0.02 %
     - -0.45, +0.13 %
   * - R2, its 55 rppd pieces
     - -0.72, +0.38 %
     - -0.72, +0.38 %
     - -0.73, +0.39 %
   * - Reference current and copy ratio, bedro_bias and bedro_mirror
     - +0.77, -0.56 %
     - +0.84, -0.62 %
     - +0.75, -0.49 %
   * - Comparator devices
     - -0.46, +0.33 %
     - -0.50, +0.36 %
     - -0.42, +0.30 %
   * - Latch
     - +0.09, -0.07 %
     - +0.10, -0.07 %
     - +0.05, -0.06 %
   * - Leakage of the timing switches
     - +0.01, -0.02 %
     - +0.03, -0.01 %
     - -0.08, -0.01 %
   * - Rest
     - -0.02, 0.00 %
     - -0.02, -0.01 %
     - -0.03, 0.00 %
   * - td at 70, 27 and 0 C
     - 1.187, 1.245, 1.289 us
     - 1.309, 1.372, 1.423 us
     - 1.075, 1.135, 1.173 us

R2 dominates and is the same at every corner, -0.72 % at 70 C from rppd's 170 ppm/K and its second
order term. R2 stays rppd, as the specification's architecture has it, so the design does not
cancel its coefficient with another resistor. td cancels most of it: the PTAT reference current
speeds the comparators as they warm by more than their own devices slow them, so td falls by about 8 %
from 0 to 70 C at every corner.

The split was first made before the timing cell was drawn, where the drift at ff_hot was -1.34 %
(revision 36d44a4, comparator and mirror extracted). Its largest fault term was the latch, -0.74 %
at 70 C at ff_hot, from the leakage of the latch's input pull-downs into the weak comparator
outputs. With the pull-downs as stacks of two devices (revision 709722c, bias extracted as well,
timing schematic) the split at ff_hot and 70 C read -0.57 % in all: R2 -0.73 %, the reference
current +0.76 %, the comparators -0.42 %, the latch +0.05 % and the timing switches -0.20 %. The
switches are stacks of two now as well, which leaves them -0.08 %. The failure notes
``doc/failures/latch-pulldown-leakage.md`` and ``doc/failures/timing-switch-leakage.md`` hold the
runs. The drift now lies within ±0.5 % at every corner in both views, ff_hot closest at -0.45 %
extracted and -0.46 % schematic (own row temperature_drift_aim, CI run of 2a079c2).

Trim procedure
--------------

The period is close to linear in the trim code, because each code adds the same unit of
capacitance and td grows only slowly with the ramp time. On the model of every corner (``make
model-records``, revision fd96e33, 1.2 V and 27 C) the period departs from the straight line
through codes 0 and 31 by at most 0.18 of a code step, and one step is 1.55 to 1.57 % of the period
at code 13. The trim bench of CI follows the same procedure on transistors: codes 0, 13 and 31,
then the code they predict and its neighbour where the error exceeds half a step.

The trim is made at 1.2 V and 27 C with the part enabled and ready high, counting clk against a
reference clock over enough periods that the count resolves 0.1 % (for example 1024 periods against
a 1 MHz reference).

1. Set code 0 and measure the period T0, then set code 31 and measure T31.
2. Take the step s = (T31 - T0) / 31 and the code n = round((30.518 us - T0) / s), limited to 0
   to 31.
3. Program n. A third measurement at n, with a move of one code toward the target where the
   neighbour lies closer, takes up any step that is not uniform.

A tester that can afford one measurement only sets code 13, measures T13 and programs
n = 13 + round((30.518 us / T13 - 1) / 0.0151), using the step of the tt model. On the model of
each corner the one-point procedure gives the best code (13, 3 and 28 at tt, ss_cold and ff_hot).
The two-point procedure gives 14 at tt, one code from the best, because tt lies 0.72 % fast at code
13, close to half a step, where the bend of the period against code decides, and step 3 takes it
back to 13. Mismatch moves the period of a part by 0.67 % (1 sigma), under half a step, so the
one-point procedure should be followed by the check of step 3.

Start-up and ready
------------------

The internal reset rst_n is run and bias_ok, where bias_ok rises once the reference current is up.
While rst_n is low the latch holds q low, both timing capacitors are cleared and bedro_ready is
cleared. After the release C2 ramps first, so the first rising edge of q comes a half period later.
Two edges pass the reset synchroniser and four more are counted, so ready rises on the sixth rising
edge of q and clk follows q from the seventh. ready therefore comes 5.5 periods after the release
and the first clk edge 6.5 periods after it, and clk shows only whole periods.

.. list-table:: Start-up with en tied to the supply, 100 us ramp from zero, code 13
   :header-rows: 1

   * - Figure (extracted)
     - tt
     - ss_cold
     - ff_hot
   * - ready rises
     - 235.0 us
     - 287.6 us
     - 185.8 us
   * - First valid clk edge (row startup_time, at most 1000 us)
     - 265.4 us
     - 323.8 us
     - 210.8 us

These come from the startup bench in the CI run of revision 2a079c2, extracted view. The run ends
9.5 periods after the first clk edge. A valid edge is one after which every period lies within 1 %
of the settled period, the mean of the last four, and at least eight periods must follow it. In
that run every period from the first clk edge on lay within 0.002 % of the settled one at every
corner, so the first clk edge is the valid one. On a 100 us ramp the reference releases the reset
about 68 us after the ramp starts at tt (235.0 us less 5.5 periods of 30.3 us).

On a slow ramp the reference and the oscillator start well below the operating range. The slow-ramp
bench raises the supply from zero to its corner value over 1 ms with en tied to it, and reads the
supply at the rise of bias_ok, at the first rising edge of q and at the rise of ready (extracted
view, code 13). This bench was not run again after the en synchroniser and the sink diode were
added, so the table is from the earlier design. tt and ss_cold come from ``make corner-records`` on
revision 7e107aa. Its ff_hot
run ran out of its 40 minutes while the machine was loaded, so the bench was given 90 minutes and
run again at ff_hot. That run took the crossings at the start of the ramp, where every node sits
near half of a supply of a few mV, so the deck now counts crossings once the supply passes 0.3 V,
and the ff_hot column comes from a third run with it (``signoff sim benches/records.toml slowramp
--corner ff_hot`` on revision a93670b). The tt and ss_cold crossings of the first form already lie
after the supply passed 0.3 V, so the change does not move them.

.. list-table:: Start-up on a 1 ms ramp
   :header-rows: 1

   * - Figure (extracted)
     - tt
     - ss_cold
     - ff_hot
   * - Supply at the rise of bias_ok
     - 0.49 V
     - 0.55 V
     - 0.42 V
   * - Supply at the first rising edge of q
     - 0.51 V
     - 0.58 V
     - 0.43 V
   * - Supply at the rise of ready
     - 0.70 V
     - 0.78 V
     - 0.61 V
   * - Time of the rise of ready
     - 583 us
     - 720 us
     - 464 us

ready therefore rises while the supply is still far below 1.08 V on such a ramp, and the periods
counted before it run at a low supply. ready says that the oscillator has started and that clk will
show whole periods, not that the supply is in range, so a system must also hold its own power-on
reset until the supply is good.

Enable
------

en reaches the reference and the latch through run = en or gate, which bedro_ready drives, where
gate is the clock-gate latch. en is asynchronous to the oscillator, so bedro_ready first passes it
through two flip-flops clocked on the falling edge of q and reset by rst_n. The gate latch is open
while q is low and takes ready and the synchronised en, which changes just after q falls, half a
period before the latch closes. clk = q and gate therefore shows only whole q high phases, wherever
en falls.

en falling is seen on the next falling edge of q and closes the gate on the one after it. run then
falls, the reference turns off, the latch is held in reset with q low, both capacitors are cleared
and ready falls. The oscillator stops within two periods of en falling, after at most two more whole
clk pulses, and never cuts a clk pulse short. en rising starts the reference at once through run,
because a stopped oscillator has no edge to synchronise on. ready and clk then follow the start-up
sequence above, and the synchronised en is high from the second falling edge after reset, before
ready on the sixth rising edge. A pulse of en low shorter than about one period can pass unseen by
the synchroniser and has no effect.

The stop bench (``benches/stop.py``, own row stop_pulse_share at ss_cold, where the set-up window of
the gate latch is widest) runs the whole circuit from its steady start, finds a rising edge of q
with ready high, drops en through 1 kohm with a 1 ns edge 2 ns and 0.2 ns before it and 2 ns after it, and
prints the shortest clk high pulse as a share of the q high phase it follows. With en taken directly
by the gate latch (the logic before this synchroniser) it printed 2.85e-6 at ss_cold: clk pulses of
0.05 to 0.43 ns reached 0.61 to 1.12 V with en falling 0.155 to 0.245 ns before q
(``doc/failures/clk-runt-on-disable.md``). With the synchroniser it printed 0.999994 at ss_cold in the CI
run of revision 2a079c2 (extracted view), and 0.999997, 0.999994 and 1.000000 at tt, ss_cold and
ff_hot in an earlier run at every corner (``signoff sim signoff/bedro.toml stop`` on revision
be45e8d, before the timing and bias cells were drawn). No transistor run drops en near a falling edge of q, where the synchroniser
samples; the logic testbench covers that edge.

The logic testbench drops en 1 us before, 1 ps before, on, 1 ps after and 1 us after both edges of
q, early and late in a clk high phase, before ready and while the reference starts, brings it back
between the two falling edges of a stop, just after a stop and a half period later, and checks that
run rises with en on every start. It found no clk pulse shorter than the q phase it follows. Of its
6607 checks none failed, and no output was unknown after reset (rows logic_bench and logic_reset,
``logic/logictb.sh`` in the CI run of revision 2a079c2, model with the committed tt coefficients).

Supply current
--------------

The supply current is averaged over one period between falling clk edges at code 13, in these
records as in the current bench of CI, with the load flip-flop on a supply of its own. The disabled current is reached from a running oscillator: en falls 2 us into a
run from the steady start, the oscillator stops within two periods, and the current is averaged
from 180 to 200 us once it has settled within 5 % or 0.1 nA of the 20 us before. All figures come
from ``signoff sim benches/records.toml current disabled leakage --corner tt,ss_cold,ff_hot`` on
revision fd96e33, extracted view, and agree with the CI run of revision 2a079c2 (0.688 uA, and
6.56, 0.94 and 161.3 nA). The specification sets 1.2 uA at the typical corner (row
supply_current), and the design budgets 10 nA with en low at tt (own row disabled_current, printed
at every corner by the stretch row disabled_current_corners).

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - tt
     - ss_cold
     - ff_hot
   * - Supply current, en high
     - 0.688 uA
     - 0.528 uA
     - 1.164 uA
   * - Supply current, en low
     - 6.56 nA
     - 0.94 nA
     - 161.3 nA

``benches/leakage.sp`` runs the same disabled transient on a copy of the top level with each leaf on
a supply ammeter of its own (written by ``benches/leaves.py``). At ff_hot the leakage grows with
the fast devices and 70 C to about 24 times the tt figure, and the start-up logic carries four
fifths of it.

.. list-table:: Disabled current by leaf
   :header-rows: 1

   * - Leaf (extracted)
     - tt
     - ss_cold
     - ff_hot
   * - bedro_ready, 23 kit cells
     - 4.06 nA
     - 0.30 nA
     - 128.0 nA
   * - bedro_bias, with the pull-ups of the comparator tail references
     - 2.15 nA
     - 0.57 nA
     - 21.3 nA
   * - bedro_latch
     - 0.23 nA
     - 0.02 nA
     - 10.2 nA
   * - bedro_comparator, both
     - 0.11 nA
     - 0.05 nA
     - 1.65 nA
   * - bedro_mirror
     - 0.002 nA
     - below 0.001 nA
     - 0.10 nA
   * - bedro_timing
     - 0
     - 0
     - 0
   * - Total
     - 6.56 nA
     - 0.94 nA
     - 161.3 nA

bedro_timing draws nothing from vdd, because no device of it sits on its vdd pin: the steering
switches have their wells on ichg. The ss_cold and ff_hot columns are held to no row.

Area
----

Every leaf is drawn (``make layout``), and the macro bedro is assembled from them by
``layout/bedro.py`` (``make macro``). The areas below are those of the GDS files.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - bedro_comparator (two placed)
     - 13.68 x 45.83 um
     - 2 x 627 um2
   * - bedro_mirror
     - 38.66 x 68.23 um
     - 2638 um2
   * - bedro_timing
     - 165.48 x 167.10 um
     - 27652 um2
   * - bedro_bias
     - 114.62 x 44.98 um
     - 5156 um2
   * - bedro_latch
     - 23.57 x 6.55 um
     - 154 um2
   * - bedro_ready, 23 kit cells in one row
     - 130.56 x 3.78 um
     - 494 um2
   * - Sum of the leaves
     -
     - 37348 um2
   * - Macro bedro, with its supply ring and wiring
     - 220.96 x 200.50 um
     - 44302 um2

The macro is 10.8 % larger than the 0.04 mm2 of the plan, and ``signoff/pending`` lists it
(row macro_area). The timing cell takes three quarters of the leaves' area. Its array of 216
plates of 7u x 7u, 152 of them in C1 and C2 and 64 in the ring of dummies and the spares, is about
15,600 um2, and R2's 55 pieces with the vth capacitor most of the rest. It came out at 1.7 times
the plan's 16,000 um2 because the plates are spaced for their top-plate vias and the trim switches
sit in channels beside the array. The rest of the macro is the supply ring, the wiring band between
the timing cell and the comparators, the logic row's tracks and an empty corner of about 46 x 24 um
beside the mirror. The stock OpenROAD flow places and routes bedro_ready on its own in a die of
100.8 x 100.8 um, because the platform's power grid needs a core at least 54 um wide. That block
is a check of the logic's timing and routing, not its placement in the macro.

Macro
-----

.. image:: bedro.png
   :width: 100 %

The timing cell sits at the top left with R2 and the vth capacitor at its right. The comparators
lie on their sides in a band under it, with the latch between them, and the logic row runs along
the bottom edge. The mirror and, above it, the bias cell form a column on the right. vth leaves R2
on TopMetal2, and vc1 and vc2 come down from the timing cell on TopMetal1 onto the comparators'
inputs, each over a Metal5 sheet at vss wherever it crosses the trim lines, the switches or the
wiring between the timing cell and the comparators. In the extracted macro vth couples 0.09 fF in
all to switching nets, and vc1 and vc2 1.13 fF each, nearly all of it inside the timing cell.

The pins lie on the left and bottom edges. A signal pin is a line of its metal that starts at the
edge and runs into the macro.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Edge
     - Position
   * - vss
     - ground
     - Metal3, 8 um strap
     - bottom
     - x 144.56 to 152.56 um
   * - vdd
     - supply
     - Metal3, 8 um strap
     - bottom
     - x 155.56 to 163.56 um
   * - clk
     - output
     - Metal3, 0.2 um
     - left
     - y 3.6 to 3.8 um
   * - en
     - input
     - Metal3, 0.2 um
     - left
     - y 4.1 to 4.3 um
   * - ready
     - output
     - Metal3, 0.2 um
     - left
     - y 4.6 to 4.8 um
   * - trim0 to trim4
     - input
     - Metal2, 0.2 um
     - left
     - y 27.6, 27.0, 26.4, 25.8 and 25.2 um

``make macro`` writes the GDS (``build/gds/bedro.gds``), the LVS netlist of the top without its
wire estimates (``build/lvs/bedro.spice``) and a LEF abstract of class BLOCK
(``build/lef/bedro.lef``, by ``layout/lef.py``), in which every pin is the metal under its label
and all other metal from Metal1 to TopMetal2 is an obstruction. The macro's origin is its lower
left corner. ``signoff/bedro_macro.toml`` checks its DRC, its LVS (670 devices and 10 ports) and
its LEF.

The macro carries its own supply ring of Metal1 to Metal4, vss outside over a substrate tie and vdd
inside, and its own substrate and well ties, so the SoC adds no tap inside the outline. vdd and vss
are joined to the SoC's supply straps at the two Metal3 straps of the bottom edge. The oscillator
draws under a microampere, so the straps are sized for a low-resistance joint rather than for
current. The supply should be quiet, because the frequency moves by up to 1 % over the supply
range.

Nothing of the SoC may be routed over the macro on any layer. vth, vc1 and vc2 are high-impedance
nodes charged by 100 nA, and the LEF obstructs only the drawn metal, which leaves gaps over the
array and R2 on the upper layers. The floorplan must therefore put a routing blockage of the whole
outline on Metal1 to TopMetal2, and keep clock trees and fast buses off the outline's edge next to
the timing cell.

The extracted macro alone, at code 13, untrimmed (row macro_frequency of
``signoff/bedro_macro.toml``, within 30 % of 32.768 kHz, CI run of revision dc1da45):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
   * - Frequency, extracted macro
     - 33.35 kHz
     - 27.91 kHz
     - 40.28 kHz

These lie about 1.5 % above the extracted core of ``signoff/bedro.toml`` at the same code, whose
top level still carries the 10 fF estimates of ``spice/bedro_wires.spice``. The drawn r and s are
shorter than that estimate, and the comparators' weak outputs charge them faster, so td is about
0.2 us shorter in the macro (1.08 against 1.31 us at tt). The trim codes and error figures of this
datasheet come from the extracted core with the estimates.

Model
-----

``model/bedro.sv`` holds the real-number model: a core module, bedro_core, with the period
equation above, and a top module, bedro, with the same pins as the macro (vdd and temperature as
real inputs) around the RTL of bedro_ready. Each half period is sampled at its start, so a change of
code, supply or temperature takes effect from the next half period. Parameters VOS_A and VOS_B add
a comparator offset to each half, which moves the duty cycle and the frequency as described in the
error budget. With both at zero the duty cycle is 50 %.

.. list-table:: Coefficients, written by ``model/coefficients.py`` for each corner
   :header-rows: 1

   * - Coefficient
     - Block simulation
   * - R2(T), as R2(27 C) and a quadratic temperature coefficient
     - static vth over ithr at time zero of the nominal code's ramp at 1.2 V and 0, 27 and 70 C
   * - ithr/ichg and ithr on 1.08, 1.2, 1.32 V by 0, 27, 70 C
     - ithr at time zero and the mean ichg during the c1 ramp of the nominal code at each grid point
   * - effective ramp capacitance of code 13 on the same grid
     - ichg times the ramp time over the static threshold, from the same nine ramps, so that the
       kick-back of comparator a onto vth, the charge given at the swap and the leakage of the off
       switches move with supply and temperature
   * - C(code) for every code at the corner
     - ramps of codes 0, 2, 4, 8, 13 and 31 at the corner, each adding one trim bit to the codes
       before it, so that each bit's step is measured once; every code is scaled over the grid like
       code 13
   * - td(code) at the corner, td(13) on the grid
     - the same ramp runs: the core with its latch, from a c2 half charged, comparator b setting and
       comparator a resetting the latch; td between codes follows a quadratic in C through codes 0,
       13 and 31
   * - bias start time
     - run raised on the core with the supply settled, up to the rise of bias_ok

The model bench runs those 15 decks at the corner, the model in Icarus, and the whole circuit on
transistors at codes 0, 13 and 31 at the corner and at code 13 at 1.2 V and 0 C and 70 C. It prints
the worst error of the five points (row model_agreement, within 1 % at every corner) and td at code
13. A copy of the tt coefficients is committed as ``model/bedro_coefficients.svh`` for the logic
testbench (``make coefficients``). Quantities between the grid points are interpolated
quadratically in supply and temperature. The model's error off its calibration point is the error
at 0 C and 70 C in the table under Frequency and trim.

Start-up logic
--------------

bedro_ready is synthesisable SystemVerilog (``logic/bedro_ready.sv``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - q
     - input
     - latch output, the raw clock
   * - rst_n
     - input
     - run and bias_ok, from bedro_latch
   * - en
     - input
     - the macro's enable
   * - ready
     - output
     - high from the sixth rising edge of q after rst_n rises
   * - clk
     - output
     - q and the gate latch, first high on the seventh rising edge of q
   * - run
     - output
     - en or gate, the enable of bedro_bias and bedro_latch

rst_n low clears both synchronisers, the two-bit count, ready and the gate latch at once. The en
synchroniser samples en on the falling edge of q. The latch is open while q is low and takes ready
and the synchronised en, so the gate only changes while q is low and clk passes whole high phases. The kit's clock-gate cells are dont_use in the flow, so the gate is a plain latch and an
AND gate.

Yosys maps the RTL to 23 kit cells (seven sg13g2_dfrbpq_1, one sg13g2_dlhq_1, a tie cell, 493.5 um2), and
``logic/spice.py`` writes that netlist as the SPICE subcircuit that the transistor-level top
level uses at every corner. The routed block below adds 9 clock buffers, a clock inverter and 5
repair buffers that the transistor runs do not hold.

``logic/flow.sh`` runs the kit's stock OpenROAD flow for ihp-sg13g2 with CORNERS = slow fast and a
5 % derate on cell and net delays (flow bench in the CI run of revision 2a079c2).

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Value
   * - Worst setup slack, slow corner (logic_setup_slack)
     - 0 ns, time borrowed by the gate latch
   * - Worst hold slack, fast corner (logic_hold_slack)
     - 0.135 ns
   * - Detailed-route violations (logic_route)
     - 0
   * - Cells after routing, without fill
     - 39, 662 um2

The synchronised en reaches the gate latch 0.83 ns after the falling edge of q opens it, so the
timer reports that path as time borrowed with a setup slack of 0 ns, against 15258 ns that the latch
could borrow before the next rising edge of q closes it. The path from en_sampled to en_synced has
30516 ns of setup slack. en into the first synchroniser stage has no input delay, because en is
asynchronous. The flow does not time the gating check of the AND gate. The gate latch is
transparent only while q is low, so the gate output can change only then, one latch delay after q
falls. The rst_n input is a false path, because q is held low by the same reset and its first rising
edge comes a half period after the release. run is a false path to the analog enable.

Records
-------

The runs below are too long for CI and are made by make targets. Their results are recorded here,
failures included.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Target
     - View, revision
     - Result
   * - ``make allcodes``: every trim code on the whole circuit at tt, 1.2 V and 27 C
     - extracted, fd96e33
     - Frequency falls with every code, from 41.189 kHz at code 0 to 25.958 kHz at code 31. The
       step lies between 1.18 and 1.93 % of the frequency, the largest at the low codes. The span
       from code 13 is +24.89 % and -21.29 %, the best code is 13 at +0.65 %, and the tt model
       agrees with every code within -0.06 to +0.18 %.
   * - ``make model-records``: the model over every code, 1.08 to 1.32 V in 30 mV steps and 0 to
       70 C, at each corner
     - model, fd96e33
     - Frequency falls with code at every supply and temperature of every corner. The trimmed
       figures are in the tables above. With the best code held, the worst error over the grid is
       +0.85 % at tt, -0.80 % at ss_cold and +0.46 % at ff_hot.
   * - ``signoff sim benches/records.toml driftsplit --corner tt,ss_cold,ff_hot``: the drift over
       0 to 70 C split into its terms
     - extracted, fd96e33; 709722c and 36d44a4 before the timing cell was drawn
     - Recorded under Drift over temperature.
   * - ``make mismatch200``: 200 fixed-seed mismatch samples of the whole circuit at tt, code 13
     - extracted, fd96e33
     - Every sample ran to the end. The frequency sigma over mean is 0.67 % (row frequency_sigma
       holds 2 %), from 32.21 to 33.53 kHz. The duty cycle lies between 49.19 and 50.81 %, and td
       between 0.94 and 1.68 us. On revision e05190d three samples had stopped with 'timestep too
       small' (``doc/failures/timestep-mismatch-sample.md``).
   * - ``make corner-records``: supply current with en high and low, the leakage of each leaf once
       disabled, and a 1 ms supply ramp, at every corner
     - extracted, fd96e33 (current, disabled, leakage), 7e107aa and a93670b (slow ramp)
     - Recorded under supply current and start-up. The slow ramp was not run again on the present
       circuit.
   * - ``make crossings``: the shortest bench of each block at the crossings of the ranges
     - extracted, fd96e33
     - Every row was met. The figures are in ``doc/design_review.rst``.

Plots
-----

``make plots`` writes the three plots below from the model records and the all-codes run
(``model/plots.py``), and the pictures of the drawn cells from their GDS (``layout/picture.py``).
They are generated files, and each plot names its source in a footnote. The plots against
temperature and supply also give the model's error against the transistors at code 13, 1.2 V, 0 C
and 70 C, the points off each corner's calibration point that the model bench compares.

.. image:: frequency_code.png
.. image:: frequency_temperature.png
.. image:: frequency_supply.png

The drawn cells, bedro_comparator, bedro_mirror, bedro_timing and bedro_bias:

.. image:: bedro_comparator.png
.. image:: bedro_mirror.png
.. image:: bedro_timing.png
.. image:: bedro_bias.png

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
5e60d2a and from records of revision 0835277, which simulate the same circuits as the final
revision. The CI run of the final revision, 6bb5771, gave the same figures, except a supply current
averaged over one period instead of two (0.6883 against 0.6885 uA). Figures of earlier revisions say so where they stand. "Extracted" means bedro_comparator and
bedro_mirror as extracted from their drawn layouts, with the other leaves as schematics, which is
the default view of ``signoff/bedro.toml``. "Schematic" means every leaf as its schematic. "Model"
means the real-number model ``model/bedro.sv`` with coefficients from block simulations at the named
corner. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff,
1.32 V, 70 C, bcs passives).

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
error beside each. Both come from the model bench of ``make model-records`` on revision 0835277
(extracted view for the transistors, model with the coefficients of the same corner), whose figures
equal those of the CI run of 5e60d2a. The model is calibrated at the corner's own supply and
temperature. The points at 1.2 V, 0 C and 70 C lie off that point and show how far the model holds
away from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code 0 at the corner, transistors
     - 40.568 kHz
     - 33.769 kHz
     - 48.749 kHz
   * - Code 13 at the corner, transistors
     - 32.726 kHz
     - 27.218 kHz
     - 39.439 kHz
   * - Code 31 at the corner, transistors
     - 25.822 kHz
     - 21.461 kHz
     - 31.182 kHz
   * - Code 13 at 1.2 V and 0 C, transistors
     - 32.751 kHz
     - 27.218 kHz
     - 40.081 kHz
   * - Code 13 at 1.2 V and 70 C, transistors
     - 32.580 kHz
     - 27.113 kHz
     - 39.471 kHz
   * - Model against transistors at codes 0, 13 and 31 at the corner
     - -0.010, -0.007, -0.004 %
     - +0.015, +0.007, +0.002 %
     - -0.174, -0.095, -0.030 %
   * - Model against transistors at code 13, 1.2 V, 0 C and 70 C (off the calibration point)
     - +0.004, -0.044 %
     - +0.007, -0.014 %
     - -0.013, -0.079 %
   * - Worst of the five (row model_agreement, within 1 %)
     - -0.044 %
     - +0.015 %
     - -0.174 %
   * - td at code 13, ramp runs of the model bench
     - 1.252 us
     - 1.498 us
     - 1.173 us

The duty cycle at code 13 is 50.00, 50.00 and 49.99 % on the transistors (osc bench, CI run of
5e60d2a). The trim step is about 1.5 % of the period per code, and the span from code 13 is +23.6 to
+24.2 % (code 0) and -20.9 to -21.2 % (code 31) at 1.2 V and 27 C on the model of every corner,
against the 18 % that the trim rows require.

The next table holds the trimmed oscillator from the model sweeps of the same run: the best code at
1.2 V and 27 C, its error, and with that code held the change over 0 to 70 C at 1.2 V, over 1.08 to
1.32 V at 27 C, and the worst error from 32.768 kHz over the whole grid of supply and temperature.
The model lies within 0.1 % of the transistors at the points compared above, and the drift rows of
CI give the transistors' own figures beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Best code at 1.2 V, 27 C (model; trim bench on transistors)
     - 13; 13
     - 2; 2
     - 28; 28
   * - Its error from 32.768 kHz (model; transistors)
     - -0.14 %; -0.13 %
     - -0.61 %; -0.64 %
     - -0.24 %; -0.18 %
   * - Change over 0 to 70 C, 1.2 V (model; transistors, row temperature_drift)
     - -0.48 %; -0.44 %
     - -0.28 %; -0.29 %
     - -1.28 %; -1.34 %
   * - Change over 1.08 to 1.32 V, 27 C (model)
     - -0.08 %
     - -0.04 %
     - +0.09 %
   * - Worst error over 0 to 70 C and 1.08 to 1.32 V (model)
     - -0.72 %
     - -0.95 %
     - -1.59 %

The transistor figures are those of the trim bench in the CI run of revision 5e60d2a (extracted
view). ss_cold lands on code 2, so only two codes of margin remain below it. At ff_hot the trimmed
part leaves the ±1 % band over the full range of supply and temperature, mostly from the drift over
temperature, which the specification bounds at ±2 %.

Error budget
------------

The untrimmed error at code 13 is split into three parts at each corner's own supply and
temperature. The RC part is the change of the ramp R2 C ithr/ichg from its tt value, the delay part
the change of td from its tt value, and the centring the error of tt itself. The parts multiply to
the total. The offset part is the spread from the input offsets of the two comparators, each of
which moves its half period by Vos over the ramp slope. It uses the offset sigma of 2.44 mV from the
offset bench (30 samples, extracted, CI run of revision 5e60d2a). The ramp and td come from the
model's coefficients (``make model-records``, revision 0835277), the slope from vth over the ramp
time.

.. list-table:: Before trim, code 13
   :header-rows: 1

   * - Part (model)
     - tt
     - ss_cold
     - ff_hot
   * - Ramp R2 C ithr/ichg
     - 14.03 us
     - 16.87 us
     - 11.52 us
   * - td
     - 1.25 us
     - 1.50 us
     - 1.17 us
   * - RC spread
     - 0.00 %
     - -15.69 %
     - +19.65 %
   * - Comparator delay
     - 0.00 %
     - -1.34 %
     - +0.63 %
   * - Centring
     - -0.14 %
     - -0.14 %
     - -0.14 %
   * - Total
     - -0.14 %
     - -16.93 %
     - +20.24 %
   * - Offset, 1 sigma
     - 0.55 %
     - 0.63 %
     - 0.45 %
   * - Offset, 3 sigma
     - 1.65 %
     - 1.90 %
     - 1.35 %

The offset part alone, 0.55 % at tt, and the copy ratio (0.30 %, row copy_ratio_sigma) add in
quadrature to 0.63 %, against a frequency sigma of 0.80 % over the 30 samples of the mismatch bench
(CI run of 5e60d2a) and 0.75 % over the 200 samples of ``make mismatch200`` below. The
rest is the mismatch of the sinks and of R2, C1 and C2, which the sum leaves out.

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
     - -0.14 %
     - -0.61 %
     - -0.24 %
   * - Temperature, 0 to 70 C
     - -0.48 %
     - -0.28 %
     - -1.28 %
   * - Supply, 1.08 to 1.32 V
     - -0.08 %
     - -0.04 %
     - +0.09 %
   * - Offset share, 3 sigma, 0 C and 70 C
     - +0.16 %, -0.22 %
     - +0.17 %, -0.22 %
     - +0.16 %, -0.23 %

Trim procedure
--------------

The period is close to linear in the trim code, because each code adds the same unit of
capacitance and td grows only slowly with the ramp time. On the model of every corner (``make
model-records``, revision 0835277, 1.2 V and 27 C) the period departs from the straight line
through codes 0 and 31 by at most 0.15 of a code step, and one step is 1.50 to 1.53 % of the period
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
n = 13 + round((30.518 us / T13 - 1) / 0.0149), using the step of the tt model. On the model of
each corner both procedures give the best code (13, 2 and 28 at tt, ss_cold and ff_hot), with the
errors of the table above. Mismatch moves the period of a part by 0.8 % (1 sigma), about half a
step, so the one-point procedure should be followed by the check of step 3.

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
     - 225.1 us
     - 269.8 us
     - 178.4 us
   * - First valid clk edge (row startup_time, at most 1000 us)
     - 255.6 us
     - 306.6 us
     - 203.8 us

These come from the startup bench in the CI run of revision 5e60d2a, extracted view. The run ends
9.5 periods after the first clk edge. A valid edge is one after which every period lies within 1 %
of the settled period, the mean of the last four, and at least eight periods must follow it. In
that run every period from the first clk edge on lay within 0.002 % of the settled one at every
corner, so the first clk edge is the valid one. On a 100 us ramp the reference releases the reset
about 57 us after the ramp starts at tt (225.1 us less 5.5 periods of 30.6 us).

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
(``doc/failures/clk-runt-on-disable.md``). With the synchroniser it printed 0.999997, 0.999994 and
1.000000 at tt, ss_cold and ff_hot (extracted view, ``signoff sim signoff/bedro.toml stop`` on
revision be45e8d). No transistor run drops en near a falling edge of q, where the synchroniser
samples; the logic testbench covers that edge.

The logic testbench drops en 1 us before, 1 ps before, on, 1 ps after and 1 us after both edges of
q, early and late in a clk high phase, before ready and while the reference starts, brings it back
between the two falling edges of a stop, just after a stop and a half period later, and checks that
run rises with en on every start. It found no clk pulse shorter than the q phase it follows. Of its
6581 checks none failed, and no output was unknown after reset (rows logic_bench and logic_reset,
``logic/logictb.sh`` on revision b2739db, model with the committed tt coefficients).

Supply current
--------------

The supply current is averaged over two whole periods at code 13 in these records, and over one
period between falling clk edges by the current bench of CI, with the load flip-flop on a supply of
its own. The disabled current is reached from a running oscillator: en falls 2 us into a
run from the steady start, the oscillator stops within two periods, and the current is averaged
from 180 to 200 us once it has settled within 5 % or 0.1 nA of the 20 us before. All figures come
from ``signoff sim benches/records.toml current disabled leakage --corner tt,ss_cold,ff_hot`` on
revision 0835277, extracted view, and agree with the CI run of revision 5e60d2a (0.688 uA, and
6.68, 0.94 and 162.4 nA). The specification sets 1.2 uA at the typical corner (row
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
     - 1.165 uA
   * - Supply current, en low
     - 6.68 nA
     - 0.94 nA
     - 162.4 nA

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
     - 2.17 nA
     - 0.56 nA
     - 21.6 nA
   * - bedro_latch
     - 0.34 nA
     - 0.03 nA
     - 11.1 nA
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
     - 6.68 nA
     - 0.94 nA
     - 162.4 nA

bedro_timing draws nothing from vdd, because no device of it sits on its vdd pin: the steering
switches have their wells on ichg. The ss_cold and ff_hot columns are held to no row.

Area
----

The comparator and the mirror are drawn (``make layout``). The other leaves have no layout yet,
so their area is estimated from the device areas of their schematics: MIM capacitors at 1.1 times
their plate area, rppd resistors at twice their body area for the spacing between strips, and
MOS devices at 2.5 times their gate area, as the first drawn mirror came out at 2.3 times. The start-up
logic is counted at its cell area over a placement density of 0.6.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Area
   * - bedro_comparator (two placed)
     - drawn, 13.68 x 45.83 um
     - 2 x 627 um2
   * - bedro_mirror
     - drawn, 38.66 x 68.23 um
     - 2638 um2
   * - bedro_timing
     - estimate, 9231 um2 of MIM, 2940 um2 of rppd
     - 16030 um2
   * - bedro_bias
     - estimate, 827 um2 of gate, 700 um2 of rppd, 100 um2 of MIM
     - 3580 um2
   * - bedro_latch
     - estimate
     - 200 um2
   * - bedro_ready
     - 493.5 um2 of kit cells after synthesis
     - 823 um2
   * - Sum
     - 
     - 24525 um2
   * - Macro, with 25 % for top-level wiring, guard rings and pins
     - estimate
     - 0.031 mm2 (about 175 x 175 um)

The timing capacitors and R2 take two thirds of the macro. The stock OpenROAD flow places and routes
bedro_ready on its own in a die of 100.8 x 100.8 um, because the platform's power grid needs a core
at least 54 um wide. That block is a check of the logic's timing and routing, not its placement in
the macro.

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
5 % derate on cell and net delays (flow bench in the CI run of revision 5e60d2a).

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
     - extracted, 0835277
     - Frequency falls with every code, from 40.568 kHz at code 0 to 25.822 kHz at code 31. The
       step lies between 1.14 and 1.79 % of the frequency. The span from code 13 is +23.96 % and
       -21.09 %, the best code is 13 at -0.13 %, and the tt model agrees with every code within
       0.03 %.
   * - ``make model-records``: the model over every code, 1.08 to 1.32 V in 30 mV steps and 0 to
       70 C, at each corner
     - model, 0835277
     - Frequency falls with code at every supply and temperature of every corner. The trimmed
       figures are in the tables above. With the best code held, the worst error over the grid is
       -0.72 % at tt, -0.95 % at ss_cold and -1.59 % at ff_hot.
   * - ``make mismatch200``: 200 fixed-seed mismatch samples of the whole circuit at tt, code 13
     - extracted, 0835277
     - Every sample ran to the end. The frequency sigma over mean is 0.75 % (row frequency_sigma
       holds 2 %), from 32.14 to 33.23 kHz. The duty cycle lies between 48.92 and 50.87 %, and td
       between 0.94 and 1.60 us. On revision e05190d three samples had stopped with 'timestep too
       small' (``doc/failures/timestep-mismatch-sample.md``).
   * - ``make corner-records``: supply current with en high and low, the leakage of each leaf once
       disabled, and a 1 ms supply ramp, at every corner
     - extracted, 0835277 (current, disabled, leakage), 7e107aa and a93670b (slow ramp)
     - Recorded under supply current and start-up. The slow ramp was not run again on the present
       circuit.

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

The drawn cells, bedro_comparator and bedro_mirror:

.. image:: bedro_comparator.png
.. image:: bedro_mirror.png

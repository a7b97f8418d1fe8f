# A mismatch sample stopped at a latch flip

A 200-sample run of the osc bench at tt (schematic cells of revision 9aeae4a, `signoff sim
signoff/bedro.toml mismatch --corner tt --samples 200`) lost sample 101 to "timestep too small" at
55.7 us, node vdd, while the latch was flipping. The run was stopped after 154 samples had finished,
and sample 101 was the only one lost. Run alone with the same seed and cells, the sample failed again
in the same way, so the failure is repeatable and not caused by the load of the machine.

Cause: the decks ran with ngspice's default absolute tolerances, 1 pA on currents and 1 uV on
voltages. These suit milliampere circuits, while the branches here carry 25 to 100 nA, so the
convergence and step control at the regenerative flip worked with a criterion far coarser than the
currents being solved. The exact iteration that failed was not traced. Raising the iteration limit
to 100 (itl4) did not help.

Fix: the oscillator deck (osc, current and mismatch benches, and the trim and line searches) and
the start-up deck run with abstol=1e-13 and vntol=1e-7 beside gear integration, reltol=1e-5 and
trtol=1. Sample 101 then ran to the end. Samples 1 to 30, the set that the frequency_sigma row uses,
all ran, and their frequencies agreed with the earlier settings within 4 ppm, with the same number of
time points. A 1 Tohm shunt on every node (rshunt) also saved sample 101, but it adds a path that the
circuit does not have, so the tolerances were preferred.

The disabled deck was given the same tolerances at first, and its run then failed in the CI run of
revision a602dc4 ("Transient op failed, timestep too small"). With en low every branch is off and
carries picoamperes; the failing iteration was not traced further. That deck went back to the default tolerances, with which it ran before, and its single run at tt
does not meet a latch flip.

Later the largest time step of the oscillator deck was raised from 20 ns to 100 ns, and that of the
start-up deck from 50 ns to 200 ns, to bring CI under 30 minutes. Sample 101 still ran to the end
with the cells above. On the extracted comparator and mirror, the 30-sample sigma/mean of the
frequency at tt stayed at 0.5565 %, the frequency at tt moved by 22 ppm and the first valid edge of
the start-up run at tt by 1.5 ns.

`make mismatch200` on revision 9a3f7e7 (extracted comparator and mirror, both step limits raised)
ran all 200 samples at tt to the end.

## Charge tolerance

Run again outside CI on revision e05190d, 200 samples of the mismatch bench at tt lost samples 47,
154 and 181 to "timestep too small ... trouble with node vdd" at 25.7, 72.5 and 86.6 us. Each run
alone with its seed failed again at the same time. In sample 154 the last accepted step was 0.49 ns
long, with latch_q at 0.56 V and latch_qb rising through 0.26 V at about 0.1 V/ns, so the latch was
in the middle of its regenerative flip. itl4=100 did not help again, and reltol=1e-4 only moved the
failure of sample 154 to another point.

Cause: the step control bounds the local truncation error of each capacitor's charge by the larger of
reltol times the charge and chgtol, whose default is 10 fC. The latch, buffer and logic nodes hold 1
to 10 fF, so a whole swing of such a node is about 1 to 10 fC, and the default chgtol left the step
across the flip almost unbounded.

Fix: the whole-circuit decks (oscillator, start-up, disabled and stop) and the model's block decks
set chgtol=3e-15, which tightens the step control and loosens nothing. The three samples then ran to
the end with reltol=1e-5, trtol=1, abstol=1e-13 and vntol=1e-7 kept. chgtol=1e-15 and 1e-16 mended
them too. On one period of the whole circuit at tt a run took 25.9, 29.4 and 35.0 CPU-seconds with
chgtol at 1e-14, 3e-15 and 1e-15, and the frequency differed by less than 0.002 % between them
(32.5918, 32.5913 and 32.5911 kHz, mismatch sample 1 on the extracted core). The three samples
were checked on the cells of revision e05190d. On revision 0835277, with the sinks' own diode,
`make mismatch200` ran all 200 samples to the end (sigma/mean 0.75 %).

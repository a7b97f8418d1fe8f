# bedro_ready: clk pulses cut short when en falls

## en falling in a clk high phase

In the first cut the reference and the latch took en itself. en falling while clk was high reset
the latch at once, so q and clk fell within a gate delay and the last clk high pulse could be as
short as the time from its rising edge to the fall of en.

rst_n = en and bias_ok resets the analog latch directly. The clock gate can only shorten q, never
lengthen it, so no gate after the latch can finish a high phase that the latch has ended.

bedro_ready therefore drives run, which enables bedro_bias and bedro_latch in place of en. The first
fix was run = en or clk. The design review then found, in scratch transients of the whole circuit,
that en falling 0.35 to 0.65 ns before q rose at tt (1.2 to 1.8 ns at ss_cold) still gave clk pulses
of 0.4 to 1 ns: run fell, clk rose and held run up again, and the reset then ended the pulse.

The gate latch then took ready and en, with run = en or the gate. en falling while q is low closes
the gate before the next rising edge of q, so that edge does not reach clk, and run falls with the
gate. en falling while the gate is open and q is high leaves the latch closed, so run stays high and
the oscillator stops when q falls at the end of that high phase. Only en falling within the set-up
window of the gate latch before q rises was left.

## en falling in the set-up window of the gate latch

The stop bench (`benches/stop.py`) drops en through 1 kohm with a 1 ns edge at -2, -1, 0, 1 and
2 ns from a rising edge of q with ready high, then bisects seven times between the two neighbouring
points of which one passes that q high phase to clk and the other does not. It prints the shortest
clk high pulse as a share of the q high phase that it follows. On revision 580ae36, with the gate
latch taking en, it gave 2.85e-6 at ss_cold against the 0.9 of the stop_pulse_share row
(`signoff sim signoff/bedro.toml stop --corner ss_cold --out runs/stop_before`, extracted comparator
and mirror, 13 runs in 324 CPU-seconds).

| en at the pin, before q rises | clk above mid-rail | clk peak | q high | Share |
|---|---|---|---|---|
| 2.0 to 0.50 ns | no pulse | | none to 1.13 ns | 1 |
| 0.245 ns | 0.05 ns | 0.61 V | 1.40 ns | 2.8e-6 |
| 0.185 ns | 0.16 ns | 0.96 V | 1.46 ns | 8.6e-6 |
| 0.155 ns | 0.43 ns | 1.12 V | 1.71 ns | 2.3e-5 |
| 0.145 ns and later, up to 2 ns after | 18.38 us | 1.10 V | 18.38 us | 1 |

The times are mid-rail crossings of en at the macro pin and of q at the gate latch. In the three
runts the gate latch closed on a falling input, the gate fell shortly after q rose, and run fell with
it, so rst_n reset the oscillator's latch and ended q itself after 1.4 to 1.7 ns. Each share is
therefore taken against the 18.38 us high phase of the undisturbed clock. en 2 ns early stopped the
oscillator before q rose, and 1 ns early q reached only 0.78 V.

The cause is that en is asynchronous to q and reached the gate latch directly. No latch or gate
that samples en at an edge of q can avoid a window in which it resolves partly.

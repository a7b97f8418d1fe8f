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

## Fix

en is synchronised by two flip-flops on the falling edge of q (en_sampled and en_synced), reset by
rst_n, and the gate latch takes ready and en_synced. The latch input then changes only just after q
falls, half a period before the latch closes, so an edge of en can no longer meet its set-up window.
run stays en or the gate, because a stopped oscillator gives no edge of q that a start could wait
for. With ready high, a stop takes effect on the second falling edge of q after en falls, at most two
periods later, and the clk pulses before it are whole q high phases. en low across a single falling
edge of q, for less than a period, holds back one clk pulse and leaves the oscillator and ready
running. ready and the first clk edge keep their edges, because en_synced is high from the second
falling edge of q after the reset release.

From revision be45e8d the stop bench drops en at -2, -0.5, 0.5 and 2 ns from the rising edge of q.
On that revision (`signoff sim signoff/bedro.toml stop --corner CORNER --out runs/stop_CORNER`,
extracted comparator and mirror) every point passed the q high phase at the edge and the next one
whole to clk, and run fell on the second falling edge of q, 1.5 periods after en.

| Corner | stop_pulse_share | Runs | CPU time |
|---|---|---|---|
| tt | 0.999997 | 5 | 172 s |
| ss_cold | 0.999994 | 5 | 193 s |
| ff_hot | 1.000000 | 5 | 187 s |

To keep CI within 20 minutes on 8 cores, the bench now drops en at -2, -0.2 and 2 ns, where -0.2 ns
lies inside the window that the earlier logic left open. At ss_cold it gave 0.999994 again in four
runs and 207 CPU-seconds (`signoff sim signoff/bedro.toml stop --corner ss_cold`, extracted).

On the same revision the logic testbench gave 0 failures in 6581 checks and no unknown output
(`logic/logictb.sh`). The flow times the synchronised path (`logic/flow.sh`). en_synced reaches the
gate latch 0.83 ns after the falling edge of q opens it, which the timer reports as time borrowed
with a setup slack of 0 ns, against 15258.34 ns that the latch could borrow before it closes. The
hold slack is 0.135 ns and detailed routing leaves no violation. The two flip-flops raise the
disabled current at tt from 7.2 to 8.04 nA and the supply current from 0.648 to 0.651 uA
(`signoff sim signoff/bedro.toml current disabled --corner tt`).

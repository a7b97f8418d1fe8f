# bedro_ready: en falling in a clk high phase cut it short

## Failure

In the first cut the reference and the latch took en itself. en falling while clk was high reset
the latch at once, so q and clk fell within a gate delay and the last clk high pulse could be as
short as the time from its rising edge to the fall of en.

## Cause

rst_n = en and bias_ok resets the analog latch directly. The clock gate can only shorten q, never
lengthen it, so no gate after the latch can finish a high phase that the latch has ended.

## Fix

bedro_ready drives run, which enables bedro_bias and bedro_latch in place of en. The first fix was
run = en or clk. The design review then found, in scratch transients of the whole circuit, that en
falling 0.35 to 0.65 ns before q rose at tt (1.2 to 1.8 ns at ss_cold) still gave clk pulses of 0.4
to 1 ns: run fell, clk rose and held run up again, and the reset then ended the pulse.

The gate latch now takes ready and en, and run = en or the gate. en falling while q is low closes
the gate before the next rising edge of q, so that edge does not reach clk, and run falls with the
gate. en falling while the gate is open and q is high leaves the latch closed, so run stays high and
the oscillator stops when q falls at the end of that high phase. Only en falling within the set-up
window of the gate latch before q rises is left. The logic testbench drops en early and late in a
clk high phase and checks that every clk high pulse lasts the whole q high phase.

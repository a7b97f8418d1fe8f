# bedro_ready: en falling in a clk high phase cut it short

## Failure

In the first cut the reference and the latch took en itself. en falling while clk was high reset
the latch at once, so q and clk fell within a gate delay and the last clk high pulse could be as
short as the time from its rising edge to the fall of en.

## Cause

rst_n = en and bias_ok resets the analog latch directly. The clock gate can only shorten q, never
lengthen it, so no gate after the latch can finish a high phase that the latch has ended.

## Fix

bedro_ready drives run = en or clk, which enables bedro_bias and bedro_latch in place of en. en
falling while clk is high now stops the oscillator when q falls at the end of that high phase, and
en falling while clk is low stops it at once. A pulse of en low that ends before the high phase does
is not seen. The logic testbench drops en early and late in a clk high phase and checks that every
clk high pulse lasts the whole q high phase.

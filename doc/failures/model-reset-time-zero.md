# model: start-up logic unknown with en high from time zero

## Failure

The first run of the model in Icarus with en high from time zero never raised ready. The
synchroniser, the count and ready stayed unknown, and clk with them, until the watchdog of the
measurement testbench stopped the run at 20 ms of simulated time.

## Cause

bias_ok was declared with an initial value of 0, so rst_n = run and bias_ok was 0 from the first
delta of time zero. The flip-flops of bedro_ready reset on the falling edge of rst_n, and Icarus
can evaluate that assignment before their processes wait on the edge, so they saw no edge and kept
their unknown state. A circuit resets on the level, so this was a fault of the model's power-on,
not of the logic.

## Fix

bias_ok starts unknown and the reference process drives it low 1 ps after time zero, as the
detector holds it low while the supply comes up. rst_n then falls from unknown to 0 after every
process waits on it. The logic testbench keeps a second macro with en high from time zero and
counts unknown outputs after reset (row logic_reset).

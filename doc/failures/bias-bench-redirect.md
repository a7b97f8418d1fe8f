# benches/bias_alone.sp: bias_ok state printed as a ratio

## Failure

The bench printed ok_high = 0.99998 at ff_hot instead of 1, and left a file named 0.5 in each run folder.

## Cause

In an ngspice control section, `let ok_high = ok_end / vdd_end > 0.5` is read as a `let` whose output is redirected to the file 0.5, so ok_high held the ratio.

## Fix

The comparison is written with the operator `gt`, which ngspice evaluates as an expression.

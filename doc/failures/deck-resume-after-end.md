# Whole-circuit decks: a stalled clock ran its transient again and again

## Failure

The oscillator deck ends its run on its own clk edges, with `stop when` conditions and `resume` in
its control section. With the planted slip latch_pulldown_polarity the clock stalls, and the fault
run of clock_running took about six times as long as a running circuit and then failed with
"indexing a scalar (time)", so signoff counted a crash and not a catch (CI run of revision ece43dc).
A first form of the control section, with `resume` inside `if` inside `repeat`, hung ngspice, and a
`$&` substitution inside an `if` block was read before the vector it names was set.

## Cause

In ngspice a `resume` after the transient has reached its end starts the whole run again in a new
plot, and a stop that meets its condition on the first time point does the same. The last time
point can also lie a rounding step short of the end time, so a test of `time < stop` passed once
the run had ended.

## Fix

Each wait is written out at the top level of the control section and resumes only while the last
time point lies below 0.999 of the cap. The first wait needs time above 1 ns as well, and the waits
go near the rails (above 1.0 V, below 0.1 V) so that the mid-rail crossings are in the record.
Values that a `stop` command needs are computed before it, outside any `if`. A stalled circuit now
runs to its cap once, and the fault gives clk_edges = 0 at every corner in both views (CI runs of
revisions 5e60d2a onward).

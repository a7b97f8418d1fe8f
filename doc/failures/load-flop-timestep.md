# Load flip-flop toggled on the wrong clock edge

The first whole-circuit osc run at tt gave divided_khz = 22.4 for a clock of 33.7 kHz. The
divide-by-two sg13g2_dfrbp_1 changed state on falling clock edges and skipped rising ones.

Cause: the latch's output buffer switches in well under a nanosecond, but ngspice took 1 ns steps
across the edge, because its default truncation-error tolerance let the step stay long. The
flip-flop's master and slave then resolved together inside one step. The same flip-flop alone,
clocked by a pulse source whose edges are breakpoints, divided correctly.

Fix: every transient deck sets trtol=1 next to method=gear. The osc run at reltol=1e-4 then
divided correctly at the same CPU time (33 s for 150 us at tt).

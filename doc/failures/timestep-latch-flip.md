# Transients stopped at a latch flip, and the load flip-flop missed edges

The first whole `signoff run` lost three runs to "timestep too small": the trim point at ff_hot,
code 28 and 0 C (at 85.9 us, node vdd), the start-up run at ff_hot (at 675.8 us, node xdut.ichg)
and mismatch sample 16 at tt (at 148.2 us, node vdd). Each stopped while latch_q or latch_qb was
crossing mid-rail. In other runs the load flip-flop changed state twice on one clock edge, so
divided_khz came out equal to freq_khz although clk itself was clean.

Cause: with reltol=1e-4, ngspice took steps of several nanoseconds across the regenerative flips of
the NOR latch and of the flip-flop, and the Newton solution inside one step either failed or
settled on the wrong side. Trap integration, 1 Tohm shunts, gmin=1e-15 and abstol=1e-14 each
mended some of the failing decks and broke others (trap also broke the start-up run at ss_cold).

Fix: every transient deck uses method=gear with reltol=1e-5 and trtol=1. The seven failing decks
then ran to the end with correct division, and their frequencies agreed with the reltol=1e-4 runs
that had finished within 0.001 %. The CPU time of a 150 us run rose from about 33 s to 40 to 56 s.

# bedro_latch bench: a comparison read as a redirection

The first run of `benches/latch_alone.sp` measured both delays at every corner but printed no figure, and signoff reported "vector works is not available" for the row latch_alone_delay. The control section tested its checks of q, qn and clk with `<` and `>`, which ngspice's `let` takes as redirections of its output into files named after the right-hand side (it printed "0.1: No such file or directory"), so the vector that gates the figures was never set. The checks now use `lt`, `gt` and `ge`, as in `benches/bias_alone.sp` (`doc/failures/bias-bench-redirect.md`), and the bench prints set_ns, reset_ns and delay_ns at every corner.

* bedro in its fixture, started near steady oscillation and stopped by en at endrop; the deck
* includes the top level itself
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/steady.ic
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* the oscillator's tolerances, because the run passes the last edges before the stop
.option klu method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=3e-15
.tran 100n 200u

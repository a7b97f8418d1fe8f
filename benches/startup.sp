bedro startup: 100 us supply ramp from zero with en tied to the supply, first valid clock edge and ready
.param code=13 enabled=1 vstart=0 tramp=100u
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/bedro.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tolerances scaled to the nanoampere branches, because with the defaults (1 pA, 1 uV) a mismatch
* sample stopped with 'timestep too small' at a latch flip
.option method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7
.save v(clk) v(ready) v(xdut.qclk) v(xdut.rst_n)
.tran 200n 1.2m uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let ready = v(ready)
let qclk = v(xdut.qclk)
let rst_n = v(xdut.rst_n)
wrdata startup.dat clk ready qclk rst_n
.endc
.end

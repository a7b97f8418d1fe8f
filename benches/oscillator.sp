* bedro in its fixture, started near steady oscillation, run for stop seconds
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/steady.ic
.include $ROOT/spice/bedro.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tolerances scaled to the nanoampere branches, because with the defaults (1 pA, 1 uV) a mismatch
* sample stopped with 'timestep too small' at a latch flip
.option method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7
.save v(clk) v(div) v(xdut.vc1) v(xdut.vth) i(vsupply)
.tran 100n {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let div = v(div)
let vc1 = v(xdut.vc1)
let vth = v(xdut.vth)
let idd = -i(vsupply)
wrdata osc.dat clk div vc1 vth idd
.endc

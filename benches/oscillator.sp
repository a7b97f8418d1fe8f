* bedro in its fixture, started near steady oscillation with clk high. The run passes the first
* falling clk edge, then pairs of rising and falling edges and, with last_rise=1, one more rising edge,
* and ends 1 us later, with stop seconds as a cap
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/steady.ic
.include $ROOT/spice/bedro.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tolerances scaled to the nanoampere branches and femtofarad nodes, because with the default
* tolerances (1 pA, 1 uV, 10 fC) mismatch samples stopped with 'timestep too small' at a latch flip
.option method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=1e-15
.save v(clk) v(div) v(xdut.vc1) v(xdut.vth) i(vsupply)
.tran 100n {stop}
.csparam pairs={pairs}
.csparam last_rise={last_rise}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A stopped clock runs to the cap, where resume does nothing.
stop when v(clk) < 0.5
run
repeat $&pairs
  delete all
  stop when v(clk) > 0.5
  resume
  delete all
  stop when v(clk) < 0.5
  resume
end
repeat $&last_rise
  delete all
  stop when v(clk) > 0.5
  resume
end
delete all
let finish = time[length(time) - 1] + 1u
stop when time > $&finish
resume

let clk = v(clk)
let div = v(div)
let vc1 = v(xdut.vc1)
let vth = v(xdut.vth)
let idd = -i(vsupply)
wrdata osc.dat clk div vc1 vth idd
.endc

* bedro in its fixture, started near steady oscillation with clk high. The run passes the first
* falling clk edge, then one or two pairs of rising and falling edges and, with last_rise=1, one more
* rising edge, with stop seconds as a cap
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/steady.ic
.include $ROOT/spice/bedro.spice
.include $ROOT/spice/bedro_wires.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tolerances scaled to the nanoampere branches and femtofarad nodes, because with the default
* tolerances (1 pA, 1 uV, 10 fC) mismatch samples stopped with 'timestep too small' at a latch flip.
* KLU solves the extracted core about a fifth faster than the default solver, with the same figures.
.option klu method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=3e-15
.save v(clk) v(div) v(xdut.vc1) v(xdut.vth) i(vsupply)
.tran 100n {stop}
.csparam run_stop={stop}
.csparam pairs={pairs}
.csparam last_rise={last_rise}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each wait resumes only while the run is short of its cap, because a resume after the end starts
* the run again, so a stopped clock runs to the cap once. The waits go near the rails, so that the
* mid-rail crossings are in the record.
stop when v(clk) < 0.1 when time > 1n
run
let last = time[length(time) - 1]
if (last < 0.999 * run_stop) & (pairs > 0)
  delete all
  stop when v(clk) > 1.0
  resume
end
let last = time[length(time) - 1]
if (last < 0.999 * run_stop) & (pairs > 0)
  delete all
  stop when v(clk) < 0.1
  resume
end
let last = time[length(time) - 1]
if (last < 0.999 * run_stop) & (pairs > 1)
  delete all
  stop when v(clk) > 1.0
  resume
end
let last = time[length(time) - 1]
if (last < 0.999 * run_stop) & (pairs > 1)
  delete all
  stop when v(clk) < 0.1
  resume
end
let last = time[length(time) - 1]
if (last < 0.999 * run_stop) & (last_rise > 0)
  delete all
  stop when v(clk) > 1.0
  resume
end

* 1 us more behind a last rising edge, for the divided clock, and 20 ns behind a falling one, which
* the divided clock does not follow
let last = time[length(time) - 1]
let finish = last + 20n + 980n * last_rise
delete all
stop when time > $&finish
if last < 0.999 * run_stop
  resume
end

let clk = v(clk)
let div = v(div)
let vc1 = v(xdut.vc1)
let vth = v(xdut.vth)
let idd = -i(vsupply)
wrdata osc.dat clk div vc1 vth idd
.endc

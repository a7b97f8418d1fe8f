bedro startup: 100 us supply ramp from zero with en tied to the supply, first valid clock edge and ready
.param code=13 enabled=1 vstart=0 endrop=1 enedge=10n tramp=100u
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/bedro.spice
.include $ROOT/spice/bedro_wires.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tolerances scaled to the nanoampere branches and femtofarad nodes, because with the default
* tolerances (1 pA, 1 uV, 10 fC) mismatch samples stopped with 'timestep too small' at a latch flip.
* KLU solves the extracted core about a fifth faster than the default solver, with the same figures.
.option klu method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7 chgtol=3e-15
.save v(clk) v(ready)
.tran 200n 1.2m uic
.csparam run_stop=1.2m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The run ends nine and a half periods after the first clk edge, which leaves the measurement its
* eight settled periods after the first valid edge with one to spare. A start that never raises
* ready or clk runs to the cap once, because each resume waits until the run is short of it.
stop when time > 100u
run
delete all
stop when v(ready) > 0.5
let last = time[length(time) - 1]
if last < 0.999 * run_stop
  resume
end
let ready_time = time[length(time) - 1]
delete all
stop when v(clk) > 0.5
let last = time[length(time) - 1]
if last < 0.999 * run_stop
  resume
end
let clk_time = time[length(time) - 1]
let finish = clk_time + 9.5 * (clk_time - ready_time)
delete all
stop when time > $&finish
let last = time[length(time) - 1]
if last < 0.999 * run_stop
  resume
end

let clk = v(clk)
let ready = v(ready)
wrdata startup.dat clk ready
.endc
.end

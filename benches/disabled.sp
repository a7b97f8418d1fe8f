bedro disabled: supply current with en held low, taken from a transient
.param code=13 enabled=0 vstart={vdd} tramp=1n
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/bedro.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.ic v(div)=0 v(divn)=1.2
.option method=gear reltol=1e-5 trtol=1
.save i(vsupply) v(clk)
.tran 0.1u 100u

.control
set num_threads=1
run
meas tran idd_avg avg i(vsupply) from=80u to=100u
meas tran clk_max max v(clk) from=10u to=100u
let idd_na = -1e9 * idd_avg
if clk_max < 0.1
  echo "idd_na = $&idd_na"
end
.endc
.end

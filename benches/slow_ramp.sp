bedro slow ramp: 1 ms supply ramp from zero with en tied to the supply, supply at which the reference and the oscillator start
.param code=13 enabled=1 vstart=0 endrop=1 enedge=10n tramp=1m
.include $ROOT/benches/fixture.sp
.include $ROOT/spice/bedro.spice
.include $ROOT/spice/bedro_wires.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option klu method=gear reltol=1e-5 trtol=1 abstol=1e-13 vntol=1e-7
.save v(vdd) v(xdut.bias_ok) v(xdut.q) v(ready) v(clk)
.tran 200n 1.4m uic

.control
set num_threads=1
run

* crossings of half the present supply, counted once the supply passes 0.3 V, because near zero
* every node sits about half way and crosses by chance
meas tran awake when v(vdd)=0.3 rise=1
let half = v(vdd) / 2
let bias_level = v(xdut.bias_ok) - half
let q_level = v(xdut.q) - half
let ready_level = v(ready) - half
meas tran bias_time when bias_level=0 rise=1 from=$&awake
meas tran q_time when q_level=0 rise=1 from=$&awake
meas tran ready_time when ready_level=0 rise=1 from=$&awake
meas tran vdd_bias find v(vdd) at=bias_time
meas tran vdd_q find v(vdd) at=q_time
meas tran vdd_ready find v(vdd) at=ready_time
let ready_us = 1e6 * ready_time
echo "vdd_bias_ok_v = $&vdd_bias"
echo "vdd_first_q_v = $&vdd_q"
echo "vdd_ready_v = $&vdd_ready"
echo "ready_us = $&ready_us"
.endc
.end

bedro leakage: supply current of each leaf once en has stopped the running oscillator
.param code=13 enabled=1 locked=0 vstart={vdd} tramp=1n endrop=2u enedge=10n
.include $ROOT/benches/stopped.sp
.include $ROOT/build/records/bedro_leaves.spice
.include $ROOT/spice/bedro_wires.spice
.save i(vsupply) v(clk) i(v.xdut.vleaf_bias) i(v.xdut.vleaf_mirror) i(v.xdut.vleaf_timing)
.save i(v.xdut.vleaf_cmpa) i(v.xdut.vleaf_cmpb) i(v.xdut.vleaf_latch) i(v.xdut.vleaf_ready)

.control
set num_threads=1
run
meas tran clk_late max v(clk) from=100u to=200u
meas tran idd avg i(vsupply) from=180u to=200u
meas tran bias avg i(v.xdut.vleaf_bias) from=180u to=200u
meas tran mirror avg i(v.xdut.vleaf_mirror) from=180u to=200u
meas tran timing avg i(v.xdut.vleaf_timing) from=180u to=200u
meas tran comparator_a avg i(v.xdut.vleaf_cmpa) from=180u to=200u
meas tran comparator_b avg i(v.xdut.vleaf_cmpb) from=180u to=200u
meas tran latch avg i(v.xdut.vleaf_latch) from=180u to=200u
meas tran logic avg i(v.xdut.vleaf_ready) from=180u to=200u
if clk_late < 0.1
  let total_na = -1e9 * idd
  let bias_na = 1e9 * bias
  let mirror_na = 1e9 * mirror
  let timing_na = 1e9 * timing
  let comparators_na = 1e9 * (comparator_a + comparator_b)
  let latch_na = 1e9 * latch
  let logic_na = 1e9 * logic
  echo "total_na = $&total_na"
  echo "bias_na = $&bias_na"
  echo "mirror_na = $&mirror_na"
  echo "timing_na = $&timing_na"
  echo "comparators_na = $&comparators_na"
  echo "latch_na = $&latch_na"
  echo "logic_na = $&logic_na"
end
.endc
.end

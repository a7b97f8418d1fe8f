bedro disabled: supply current once en has stopped the running oscillator, taken from a transient
.param code=13 enabled=1 locked=0 vstart={vdd} tramp=1n endrop=2u enedge=10n
.include $ROOT/benches/stopped.sp
.include $ROOT/spice/bedro.spice
.include $ROOT/spice/bedro_wires.spice
.save i(vsupply) v(clk)

.control
set num_threads=1
run

* clk high at the start shows a running oscillator. The current must have settled in the last 40 us,
* within 5 % or 0.1 nA, a hundredth of the budget, because at ss_cold a sub-nanoampere tail still decays
meas tran clk_start max v(clk) from=0 to=1u
meas tran clk_late max v(clk) from=100u to=200u
meas tran idd_early avg i(vsupply) from=160u to=180u
meas tran idd_avg avg i(vsupply) from=180u to=200u
let idd_na = -1e9 * idd_avg
let change = abs(idd_early / idd_avg - 1)
let difference = abs(idd_early - idd_avg)
if (clk_start > 0.5) & (clk_late < 0.1) & ((change < 0.05) | (difference < 0.1n))
  echo "idd_na = $&idd_na"
end
.endc
.end

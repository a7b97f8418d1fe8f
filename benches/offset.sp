bedro offset: comparator input offset against a fixed 0.3 V on inn
.include $ROOT/benches/comparator_fixture.sp
.option reltol=1e-4

.control
set num_threads=1
save inp inn out vdd vsense#branch
dc vinp 0.26 0.34 0.05m

let last = length(v(out)) - 1
let half = v(vdd)[0] / 2
let low = v(out)[0]
let high = v(out)[last]
let sink_current = vsense#branch[0]

* a failed measure keeps the old value, so start from an impossible one
let vcross = -1
meas dc vcross find v(inp) when v(out)=$&half rise=1

if (vcross > 0) & (low < 0.2 * half) & (high > 1.8 * half) & (sink_current > 25n) & (sink_current < 100n)
  let vos_mv = 1000 * (vcross - v(inn)[0])
  echo "vos_mv = $&vos_mv"
end
.endc
.end

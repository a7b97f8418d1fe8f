bedro gain: open-loop gain of a comparator at its trip point, inputs near 0.3 V
.include $ROOT/benches/comparator_fixture.sp
.option reltol=1e-4

.control
set num_threads=1
dc vinp 0.26 0.34 0.05m
let half = v(vdd)[0] / 2
let vcross = -1
meas dc vcross find v(inp) when v(out)=$&half rise=1
if vcross > 0
  alter vinp dc = $&vcross
  ac dec 20 0.1 100meg
  let gain = mag(v(out))
  let avo_db = 20 * log10(gain[0])
  let f3 = -1
  let level = gain[0] / sqrt(2)
  meas ac f3 when gain=$&level fall=1
  if f3 > 0
    let f3db_khz = f3 / 1e3
    echo "avo_db = $&avo_db"
    echo "f3db_khz = $&f3db_khz"
  end
end
.endc
.end

bedro comparator alone: open-loop gain at its trip point, tail biased by a 50 nA sink on ibias
.option reltol=1e-4

* supply through 1 ohm, and the bias mirror's NMOS sink stood in for by an ideal 50 nA out of ibias
vsupply supply 0 {vdd}
rsupply supply vdd 1
ibias ibias 0 dc 50n

* inputs through 1 kohm each, inn held at 0.3 V, inp swept
vinp inp_source 0 dc 0.3 ac 1
rinp inp_source inp 1k
vinn inn_source 0 dc 0.3
rinn inn_source inn 1k

* the comparator alone, loaded by a minimum inverter gate (the latch input) and 10 fF of wire
xdut vdd 0 inp inn ibias out bedro_comparator
xloadn out_load out 0 0 sg13_lv_nmos w=0.15u l=1u ng=1 m=1
xloadp out_load out vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
cwire out 0 10f

.control
set num_threads=1
dc vinp 0.26 0.34 0.05m
let half = v(vdd)[0] / 2
* a failed measure keeps the old value, so start from an impossible one
let vcross = -1
meas dc vcross find v(inp) when v(out)=$&half rise=1
if vcross > 0
  alter vinp dc = $&vcross
  ac dec 20 0.1 100meg
  let gain = mag(v(out))
  let avo_db = 20 * log10(gain[0])
  echo "avo_db = $&avo_db"
end
.endc
.end

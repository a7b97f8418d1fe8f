bedro mirror alone: ratio of the charging copy to the threshold copy under mismatch
vsupply vdd 0 {vdd}

* pmos reference diode as in the bias cell, fed by its nominal current
iref vbp 0 100n
xrefp1 r1 vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xrefp2 r2 vbp r1 vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xrefp3 vbp vbp r2 vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xrefp4 r3 vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xrefp5 r4 vbp r3 vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xrefp6 vbp vbp r4 vdd sg13_lv_pmos w=3u l=10u ng=1 m=1

* copies into their operating voltages: vth and the mid ramp behind the steering switch
vthr ithr 0 0.3
vchg ichg 0 0.45
vb1 ibias1 0 0.75
vb2 ibias2 0 0.75
xdut vdd 0 vbp ithr ichg ibias1 ibias2 bedro_mirror

.control
set num_threads=1
op
let ratio = 100 * (i(vchg) / i(vthr) - 1)
let sink = 100 * (i(vb1) / i(vb2) - 1)
echo "ratio_pct = $&ratio"
echo "sink_pct = $&sink"
echo "ithr_na = $&i(vthr)"
.endc
.end

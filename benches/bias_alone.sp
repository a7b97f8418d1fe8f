bedro bias alone: reference current into a copy that stands for the mirror, en raised after a 100 us supply ramp

* supply ramp through 1 ohm, en through 1 kohm with a 10 ns edge once the supply has settled
vramp ramp 0 pwl(0 0 100u {vdd})
rsupply ramp vdd 1
cdecoupling vdd 0 10p
ven en_source 0 pwl(0 0 110u 0 110.01u {vdd})
renable en_source en 1k

xdut vdd 0 en vbp vbn bias_ok ibias1 ibias2 bedro_bias

* the mirror's load on vbp: one copy of I (two halves of three 3u/10u) into vth, and the gates of
* three more halves with their channels at vdd
xcopya1 copya1 vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xcopya2 copya2 vbp copya1 vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xcopya3 copy vbp copya2 vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xcopyb1 copyb1 vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xcopyb2 copyb2 vbp copyb1 vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xcopyb3 copy vbp copyb2 vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
vcopy copy 0 0.3
xgate1 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xgate2 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xgate3 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xgate4 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xgate5 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xgate6 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xgate7 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xgate8 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1
xgate9 vdd vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=1 m=1

* comparator tail references as pmos diodes, and wire on the nets that leave the cell
xtaila ibias1 ibias1 vdd vdd sg13_lv_pmos w=0.54u l=4u ng=1 m=1
xtailb ibias2 ibias2 vdd vdd sg13_lv_pmos w=0.54u l=4u ng=1 m=1
cvbp vbp 0 10f
cvbn vbn 0 10f
cbias_ok bias_ok 0 10f

.option method=gear reltol=1e-5 trtol=1
.save i(vcopy) v(bias_ok) v(vdd)
.tran 0.1u 300u uic

.control
set num_threads=1
run
* a failed measure keeps the old value, so start from impossible ones
let copy_mean = -1
let ok_end = -1
let vdd_end = -1
meas tran copy_mean avg i(vcopy) from=280u to=300u
meas tran ok_end find v(bias_ok) at=300u
meas tran vdd_end find v(vdd) at=300u
if copy_mean > 0 & ok_end >= 0 & vdd_end > 0
  let iref_na = copy_mean * 1e9
  let ok_high = ok_end / vdd_end gt 0.5
  echo "iref_na = $&iref_na"
  echo "ok_high = $&ok_high"
end
.endc
.end

bedro bias: reference start-up from a 100 us supply ramp with en tied to the supply
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply ramp and enable
vramp ramp 0 pwl(0 0 100u {vdd})
rsupply ramp vdd 1
cdecoupling vdd 0 10p
renable ramp en 1k

xbias vdd 0 en vbp vbn bias_ok taila tailb bedro_bias

* its load: the mirror, threshold copy into r2, charging copy into a diode, sinks into pmos diodes
xmirror vdd 0 vbp copy charge taila tailb bedro_mirror
vammeter copy vth 0
xr2a vth r2_mid 0 rppd w=0.5e-6 l=2900u b=0 m=1
xr2b r2_mid 0 0 rppd w=0.5e-6 l=2900u b=0 m=1
xchargeload charge charge 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xtaila taila taila vdd vdd sg13_lv_pmos w=0.54u l=4u ng=1 m=1
xtailb tailb tailb vdd vdd sg13_lv_pmos w=0.54u l=4u ng=1 m=1

* reset gate fed by bias_ok and en
xreset rst_n en bias_ok vdd 0 sg13g2_nand2_1

* wire load on the nets that leave the cell
cvbp vbp 0 10f
cvbn vbn 0 10f
cbias_ok bias_ok 0 10f

.option method=gear reltol=1e-5 trtol=1
.save i(vammeter)
.tran 0.1u 400u uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let iref = i(vammeter)
wrdata bias.dat iref
.endc
.end

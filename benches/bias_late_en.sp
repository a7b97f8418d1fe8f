bedro bias: en raised at 200 us after the supply has settled
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
venable enable_source 0 pwl(0 0 200u 0 200.01u {vdd})
renable enable_source en 1k

xbias vdd 0 en vbp vbn bias_ok taila tailb bedro_bias
xmirror vdd 0 vbp copy charge taila tailb bedro_mirror
vammeter copy vth 0
xr2a vth r2_mid 0 rppd w=0.5e-6 l=2900u b=0 m=1
xr2b r2_mid 0 0 rppd w=0.5e-6 l=2900u b=0 m=1
xchargeload charge charge 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xtaila taila taila vdd vdd sg13_lv_pmos w=0.54u l=4u ng=1 m=1
xtailb tailb tailb vdd vdd sg13_lv_pmos w=0.54u l=4u ng=1 m=1
xreset rst_n en bias_ok vdd 0 sg13g2_nand2_1
cvbp vbp 0 10f
cvbn vbn 0 10f
cbias_ok bias_ok 0 10f

.option method=gear reltol=1e-5 trtol=1
.save i(vammeter) v(bias_ok)
.tran 0.1u 500u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let iref = i(vammeter)
wrdata bias.dat iref
meas tran ok_rise when v(bias_ok)=0.6 rise=last
let ok_after_en_us = (ok_rise - 200u) * 1e6
echo "ok_after_en_us = $&ok_after_en_us"
.endc
.end

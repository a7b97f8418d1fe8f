* one comparator with its reference, mirror and threshold network, inputs through 1 kohm

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 1
renable vdd en 1k
xbias vdd 0 en vbp vbn bias_ok ibias spare bedro_bias
xmirror vdd 0 vbp vth charge ibias spare bedro_mirror
cbias_ok bias_ok 0 10f

* threshold network as in bedro_timing
xr2a vth r2n1 0 rppd w=0.5e-6 l=980e-6 b=0 m=1
xr2b r2n1 r2n2 0 rppd w=0.5e-6 l=980e-6 b=0 m=1
xr2c r2n2 r2n3 0 rppd w=0.5e-6 l=980e-6 b=0 m=1
xr2d r2n3 r2n4 0 rppd w=0.5e-6 l=980e-6 b=0 m=1
xr2e r2n4 r2n5 0 rppd w=0.5e-6 l=980e-6 b=0 m=1
xr2f r2n5 0 0 rppd w=0.5e-6 l=980e-6 b=0 m=1
xcvth vth 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* charging copy held at the crossing voltage, second sink into a diode like the other comparator's
vammeter charge charge_hold 0
vcharge charge_hold 0 0.3
xspare spare spare vdd vdd sg13_lv_pmos w=0.54u l=4u ng=1 m=1

* comparator with the latch input and wire as its load
vinp inp_source 0 dc 0.3 ac 1
rinp inp_source inp 1k
vinn inn_source 0 dc 0.3
rinn inn_source inn 1k
vsense ibias_dut ibias 0
xdut vdd 0 inp inn ibias_dut out bedro_comparator
xloadn out_load out 0 0 sg13_lv_nmos w=0.15u l=1u ng=1 m=1
xloadp out_load out vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
cwire out 0 10f

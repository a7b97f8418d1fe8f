* bedro top level, hand-written
.subckt bedro vdd vss en trim0 trim1 trim2 trim3 trim4 clk ready

* reference and copies
xbias vdd vss run vbp vbn bias_ok ibias1 ibias2 bedro_bias
xmirror vdd vss vbp vth ichg ibias1 ibias2 bedro_mirror

* ramps, threshold and trim
xtiming vdd vss ichg vth vc1 vc2 q qn rstb trim0 trim1 trim2 trim3 trim4 bedro_timing

* comparator a resets on c1, comparator b sets on c2
xcmpa vdd vss vc1 vth ibias1 r bedro_comparator
xcmpb vdd vss vc2 vth ibias2 s bedro_comparator

* latch, switch drive and clock buffer
xlatch vdd vss r s run bias_ok q qn rstb qclk rst_n bedro_latch

* start-up logic, ready and the gated clock
* run keeps the reference and the latch on until a clk high phase that en falls in has ended
xready clk en qclk rst_n ready run vdd vss bedro_ready

* estimated wire loads, 10 fF on every net between leaves
cwvbp vbp vss 10f
cwbiasok bias_ok vss 10f
cwvth vth vss 10f
cwichg ichg vss 10f
cwibias1 ibias1 vss 10f
cwibias2 ibias2 vss 10f
cwvc1 vc1 vss 10f
cwvc2 vc2 vss 10f
cwr r vss 10f
cws s vss 10f
cwq q vss 10f
cwqn qn vss 10f
cwrstb rstb vss 10f
cwclk clk vss 10f
cwready ready vss 10f
cwqclk qclk vss 10f
cwrstn rst_n vss 10f
cwrun run vss 10f
.ends bedro

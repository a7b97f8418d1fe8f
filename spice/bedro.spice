* bedro top level, hand-written
.subckt bedro vdd vss en trim0 trim1 trim2 trim3 trim4 clk ready

* reference and copies
xbias vdd vss run vbp vbn bias_ok ibias1 ibias2 bedro_bias
* the mirror's ithr port is on vth: the threshold copy flows into r2 inside the timing cell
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

* estimated wire loads, 10 fF on every net between leaves, in spice/bedro_wires.spice
xwires vss vbp bias_ok vth ichg ibias1 ibias2 vc1 vc2 r s q qn rstb clk ready qclk rst_n run bedro_wires
.ends bedro

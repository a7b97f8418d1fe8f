* estimated wire loads of the top level, left out of its lvs netlist
.subckt bedro_wires vss vbp bias_ok vth ichg ibias1 ibias2 vc1 vc2 r s q qn rstb clk ready qclk rst_n run
cvbp vbp vss 10f
cbiasok bias_ok vss 10f
cvth vth vss 10f
cichg ichg vss 10f
cibias1 ibias1 vss 10f
cibias2 ibias2 vss 10f
cvc1 vc1 vss 10f
cvc2 vc2 vss 10f
cr r vss 10f
cs s vss 10f
cq q vss 10f
cqn qn vss 10f
crstb rstb vss 10f
cclk clk vss 10f
cready ready vss 10f
cqclk qclk vss 10f
crstn rst_n vss 10f
crun run vss 10f
.ends bedro_wires

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=vbp}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=vbn}
C {opin.sym} -600 -580 0 0 {name=p5 lab=ithr}
C {opin.sym} -600 -550 0 0 {name=p6 lab=ichg}
C {opin.sym} -600 -520 0 0 {name=p7 lab=ibias1}
C {opin.sym} -600 -490 0 0 {name=p8 lab=ibias2}
T {ithr (a) and ichg (b): each two halves of three 3u/10u in series, w/l 0.2 as the reference unit, 180 um2 a copy at gm/id near 11 for a ratio sigma below 0.65 %} -300 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MPD10 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -280 -570 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -320 -600 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -520 0 0 {name=MPD11 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -550 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -280 -490 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -320 -520 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -280 -520 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -440 0 0 {name=MPD12 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -470 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -280 -410 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -320 -440 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -280 -440 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -600 0 0 {name=MPA10 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -630 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -130 -570 0 1 {name=l14 lab=mpa1_1}
C {lab_pin.sym} -170 -600 0 1 {name=l15 lab=vbp}
C {lab_pin.sym} -130 -600 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -520 0 0 {name=MPA11 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -550 0 1 {name=l17 lab=mpa1_1}
C {lab_pin.sym} -130 -490 0 1 {name=l18 lab=mpa1_2}
C {lab_pin.sym} -170 -520 0 1 {name=l19 lab=vbp}
C {lab_pin.sym} -130 -520 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -440 0 0 {name=MPA12 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -470 0 1 {name=l21 lab=mpa1_2}
C {lab_pin.sym} -130 -410 0 1 {name=l22 lab=ithr}
C {lab_pin.sym} -170 -440 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} -130 -440 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPB10 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l30 lab=mpb1_1}
C {lab_pin.sym} -20 -600 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 20 -600 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=MPB11 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -550 0 1 {name=l33 lab=mpb1_1}
C {lab_pin.sym} 20 -490 0 1 {name=l34 lab=mpb1_2}
C {lab_pin.sym} -20 -520 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 20 -520 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MPB12 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l37 lab=mpb1_2}
C {lab_pin.sym} 20 -410 0 1 {name=l38 lab=ichg}
C {lab_pin.sym} -20 -440 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 20 -440 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -600 0 0 {name=MPB20 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -630 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 170 -570 0 1 {name=l46 lab=mpb2_1}
C {lab_pin.sym} 130 -600 0 1 {name=l47 lab=vbp}
C {lab_pin.sym} 170 -600 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -520 0 0 {name=MPB21 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -550 0 1 {name=l49 lab=mpb2_1}
C {lab_pin.sym} 170 -490 0 1 {name=l50 lab=mpb2_2}
C {lab_pin.sym} 130 -520 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 170 -520 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -440 0 0 {name=MPB22 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -470 0 1 {name=l53 lab=mpb2_2}
C {lab_pin.sym} 170 -410 0 1 {name=l54 lab=ichg}
C {lab_pin.sym} 130 -440 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 170 -440 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPA20 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 320 -570 0 1 {name=l62 lab=mpa2_1}
C {lab_pin.sym} 280 -600 0 1 {name=l63 lab=vbp}
C {lab_pin.sym} 320 -600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -520 0 0 {name=MPA21 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -550 0 1 {name=l65 lab=mpa2_1}
C {lab_pin.sym} 320 -490 0 1 {name=l66 lab=mpa2_2}
C {lab_pin.sym} 280 -520 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 320 -520 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -440 0 0 {name=MPA22 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l69 lab=mpa2_2}
C {lab_pin.sym} 320 -410 0 1 {name=l70 lab=ithr}
C {lab_pin.sym} 280 -440 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 320 -440 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -600 0 0 {name=MPD20 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -630 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 470 -570 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 430 -600 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 470 -600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -520 0 0 {name=MPD21 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -550 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 470 -490 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 430 -520 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 470 -520 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -440 0 0 {name=MPD22 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 470 -410 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 430 -440 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 470 -440 0 1 {name=l88 lab=vdd}
T {d: dummy stacks closing the drawn row d a b b a d, every terminal at vdd} -300 -340 0 0 0.2 0.2 {}
T {comparator tail sinks: the 4u/4u unit of the vbn diode three in series, three such stacks in parallel, w/l 1. the bottom device sees a small vds like the diode, so with the drain at 0.6 to 1 V the sink carries 1.01 to 1.23 times I/2 instead of 1.34 to 1.70 times from dibl (doc/failures/mirror-sink-dibl.md)} -300 -260 0 0 0.2 0.2 {}
T {drawn in three rows, dummies at both ends, sink stacks mirrored about the drains: MND1 MN1A | MN2A MND4, MND2 MN2B | MN1B MND5, MND3 MN1C | MN2C MND6} -300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MND1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l89 lab=vss}
C {lab_pin.sym} -280 -70 0 1 {name=l90 lab=vss}
C {lab_pin.sym} -320 -100 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -280 -100 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -20 0 0 {name=MND2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -50 0 1 {name=l93 lab=vss}
C {lab_pin.sym} -280 10 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -320 -20 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -280 -20 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MND3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -280 90 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -320 60 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -100 0 0 {name=MN1A2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 1 {name=l101 lab=ibias1}
C {lab_pin.sym} -130 -70 0 1 {name=l102 lab=mn1a_2}
C {lab_pin.sym} -170 -100 0 1 {name=l103 lab=vbn}
C {lab_pin.sym} -130 -100 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -20 0 0 {name=MN1A1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -50 0 1 {name=l105 lab=mn1a_2}
C {lab_pin.sym} -130 10 0 1 {name=l106 lab=mn1a_1}
C {lab_pin.sym} -170 -20 0 1 {name=l107 lab=vbn}
C {lab_pin.sym} -130 -20 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 60 0 0 {name=MN1A0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 30 0 1 {name=l109 lab=mn1a_1}
C {lab_pin.sym} -130 90 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -170 60 0 1 {name=l111 lab=vbn}
C {lab_pin.sym} -130 60 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1B2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l113 lab=ibias1}
C {lab_pin.sym} 20 -70 0 1 {name=l114 lab=mn1b_2}
C {lab_pin.sym} -20 -100 0 1 {name=l115 lab=vbn}
C {lab_pin.sym} 20 -100 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MN1B1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l117 lab=mn1b_2}
C {lab_pin.sym} 20 10 0 1 {name=l118 lab=mn1b_1}
C {lab_pin.sym} -20 -20 0 1 {name=l119 lab=vbn}
C {lab_pin.sym} 20 -20 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1B0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l121 lab=mn1b_1}
C {lab_pin.sym} 20 90 0 1 {name=l122 lab=vss}
C {lab_pin.sym} -20 60 0 1 {name=l123 lab=vbn}
C {lab_pin.sym} 20 60 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -100 0 0 {name=MN1C2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 1 {name=l125 lab=ibias1}
C {lab_pin.sym} 170 -70 0 1 {name=l126 lab=mn1c_2}
C {lab_pin.sym} 130 -100 0 1 {name=l127 lab=vbn}
C {lab_pin.sym} 170 -100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -20 0 0 {name=MN1C1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -50 0 1 {name=l129 lab=mn1c_2}
C {lab_pin.sym} 170 10 0 1 {name=l130 lab=mn1c_1}
C {lab_pin.sym} 130 -20 0 1 {name=l131 lab=vbn}
C {lab_pin.sym} 170 -20 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=MN1C0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l133 lab=mn1c_1}
C {lab_pin.sym} 170 90 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 130 60 0 1 {name=l135 lab=vbn}
C {lab_pin.sym} 170 60 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN2A2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l137 lab=ibias2}
C {lab_pin.sym} 320 -70 0 1 {name=l138 lab=mn2a_2}
C {lab_pin.sym} 280 -100 0 1 {name=l139 lab=vbn}
C {lab_pin.sym} 320 -100 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MN2A1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l141 lab=mn2a_2}
C {lab_pin.sym} 320 10 0 1 {name=l142 lab=mn2a_1}
C {lab_pin.sym} 280 -20 0 1 {name=l143 lab=vbn}
C {lab_pin.sym} 320 -20 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2A0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l145 lab=mn2a_1}
C {lab_pin.sym} 320 90 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 280 60 0 1 {name=l147 lab=vbn}
C {lab_pin.sym} 320 60 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=MN2B2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l149 lab=ibias2}
C {lab_pin.sym} 470 -70 0 1 {name=l150 lab=mn2b_2}
C {lab_pin.sym} 430 -100 0 1 {name=l151 lab=vbn}
C {lab_pin.sym} 470 -100 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -20 0 0 {name=MN2B1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -50 0 1 {name=l153 lab=mn2b_2}
C {lab_pin.sym} 470 10 0 1 {name=l154 lab=mn2b_1}
C {lab_pin.sym} 430 -20 0 1 {name=l155 lab=vbn}
C {lab_pin.sym} 470 -20 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=MN2B0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l157 lab=mn2b_1}
C {lab_pin.sym} 470 90 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 430 60 0 1 {name=l159 lab=vbn}
C {lab_pin.sym} 470 60 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN2C2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l161 lab=ibias2}
C {lab_pin.sym} 620 -70 0 1 {name=l162 lab=mn2c_2}
C {lab_pin.sym} 580 -100 0 1 {name=l163 lab=vbn}
C {lab_pin.sym} 620 -100 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=MN2C1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l165 lab=mn2c_2}
C {lab_pin.sym} 620 10 0 1 {name=l166 lab=mn2c_1}
C {lab_pin.sym} 580 -20 0 1 {name=l167 lab=vbn}
C {lab_pin.sym} 620 -20 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN2C0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l169 lab=mn2c_1}
C {lab_pin.sym} 620 90 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 580 60 0 1 {name=l171 lab=vbn}
C {lab_pin.sym} 620 60 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -100 0 0 {name=MND4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 770 -70 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 730 -100 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 770 -100 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -20 0 0 {name=MND5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -50 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 770 10 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 730 -20 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 770 -20 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 60 0 0 {name=MND6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 770 90 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 730 60 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 770 60 0 1 {name=l184 lab=vss}

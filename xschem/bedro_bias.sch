v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=en}
C {opin.sym} -600 -610 0 0 {name=p4 lab=vbp}
C {opin.sym} -600 -580 0 0 {name=p5 lab=vbn}
C {opin.sym} -600 -550 0 0 {name=p6 lab=bias_ok}
C {iopin.sym} -600 -520 0 0 {name=p7 lab=ibias1}
C {iopin.sym} -600 -490 0 0 {name=p8 lab=ibias2}
T {pmos unit: two halves of three 3u/10u in series, w/l 0.2, the same unit as the copies} -60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MP1A0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l2 lab=mp1a_1}
C {lab_pin.sym} -20 -380 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1A1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=mp1a_1}
C {lab_pin.sym} 20 -270 0 1 {name=l6 lab=mp1a_2}
C {lab_pin.sym} -20 -300 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MP1A2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l9 lab=mp1a_2}
C {lab_pin.sym} 20 -190 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} -20 -220 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=vdd}
C {capa.sym} 70 -340 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 70 -370 0 1 {name=l13 lab=mp1a_1}
C {lab_pin.sym} 70 -310 0 1 {name=l14 lab=vss}
C {capa.sym} 70 -260 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 70 -290 0 1 {name=l15 lab=mp1a_2}
C {lab_pin.sym} 70 -230 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=MP1B0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -410 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -350 0 1 {name=l18 lab=mp1b_1}
C {lab_pin.sym} 140 -380 0 1 {name=l19 lab=vbp}
C {lab_pin.sym} 180 -380 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MP1B1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -330 0 1 {name=l21 lab=mp1b_1}
C {lab_pin.sym} 180 -270 0 1 {name=l22 lab=mp1b_2}
C {lab_pin.sym} 140 -300 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} 180 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=MP1B2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -250 0 1 {name=l25 lab=mp1b_2}
C {lab_pin.sym} 180 -190 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 140 -220 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 180 -220 0 1 {name=l28 lab=vdd}
C {capa.sym} 230 -340 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 230 -370 0 1 {name=l29 lab=mp1b_1}
C {lab_pin.sym} 230 -310 0 1 {name=l30 lab=vss}
C {capa.sym} 230 -260 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 230 -290 0 1 {name=l31 lab=mp1b_2}
C {lab_pin.sym} 230 -230 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -380 0 0 {name=MP2A0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 340 -350 0 1 {name=l34 lab=mp2a_1}
C {lab_pin.sym} 300 -380 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 340 -380 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MP2A1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l37 lab=mp2a_1}
C {lab_pin.sym} 340 -270 0 1 {name=l38 lab=mp2a_2}
C {lab_pin.sym} 300 -300 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 340 -300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -220 0 0 {name=MP2A2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -250 0 1 {name=l41 lab=mp2a_2}
C {lab_pin.sym} 340 -190 0 1 {name=l42 lab=vbn}
C {lab_pin.sym} 300 -220 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 340 -220 0 1 {name=l44 lab=vdd}
C {capa.sym} 390 -340 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 390 -370 0 1 {name=l45 lab=mp2a_1}
C {lab_pin.sym} 390 -310 0 1 {name=l46 lab=vss}
C {capa.sym} 390 -260 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 390 -290 0 1 {name=l47 lab=mp2a_2}
C {lab_pin.sym} 390 -230 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -380 0 0 {name=MP2B0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 500 -350 0 1 {name=l50 lab=mp2b_1}
C {lab_pin.sym} 460 -380 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 500 -380 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MP2B1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l53 lab=mp2b_1}
C {lab_pin.sym} 500 -270 0 1 {name=l54 lab=mp2b_2}
C {lab_pin.sym} 460 -300 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 500 -300 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -220 0 0 {name=MP2B2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -250 0 1 {name=l57 lab=mp2b_2}
C {lab_pin.sym} 500 -190 0 1 {name=l58 lab=vbn}
C {lab_pin.sym} 460 -220 0 1 {name=l59 lab=vbp}
C {lab_pin.sym} 500 -220 0 1 {name=l60 lab=vdd}
C {capa.sym} 550 -340 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 550 -370 0 1 {name=l61 lab=mp2b_1}
C {lab_pin.sym} 550 -310 0 1 {name=l62 lab=vss}
C {capa.sym} 550 -260 0 0 {name=Cw8 m=1 value=2f}
C {lab_pin.sym} 550 -290 0 1 {name=l63 lab=mp2b_2}
C {lab_pin.sym} 550 -230 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1A l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l65 lab=vbn}
C {lab_pin.sym} 220 30 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l67 lab=vbn}
C {lab_pin.sym} 220 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l69 lab=vbn}
C {lab_pin.sym} 380 30 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l71 lab=vbn}
C {lab_pin.sym} 380 0 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2A l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l73 lab=vbp}
C {lab_pin.sym} 620 30 0 1 {name=l74 lab=r1_top}
C {lab_pin.sym} 580 0 0 1 {name=l75 lab=vbn}
C {lab_pin.sym} 620 0 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M2B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l77 lab=vbp}
C {lab_pin.sym} 780 30 0 1 {name=l78 lab=r1_top}
C {lab_pin.sym} 740 0 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 780 0 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M2C l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l81 lab=vbp}
C {lab_pin.sym} 940 30 0 1 {name=l82 lab=r1_top}
C {lab_pin.sym} 900 0 0 1 {name=l83 lab=vbn}
C {lab_pin.sym} 940 0 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2D l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l85 lab=vbp}
C {lab_pin.sym} 1100 30 0 1 {name=l86 lab=r1_top}
C {lab_pin.sym} 1060 0 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 1100 0 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M2E l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 1260 30 0 1 {name=l90 lab=r1_top}
C {lab_pin.sym} 1220 0 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} 1260 0 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M2F l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l93 lab=vbp}
C {lab_pin.sym} 1420 30 0 1 {name=l94 lab=r1_top}
C {lab_pin.sym} 1380 0 0 1 {name=l95 lab=vbn}
C {lab_pin.sym} 1420 0 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M2G l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l97 lab=vbp}
C {lab_pin.sym} 1580 30 0 1 {name=l98 lab=r1_top}
C {lab_pin.sym} 1540 0 0 1 {name=l99 lab=vbn}
C {lab_pin.sym} 1580 0 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 0 0 0 {name=M2H l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 1 {name=l101 lab=vbp}
C {lab_pin.sym} 1740 30 0 1 {name=l102 lab=r1_top}
C {lab_pin.sym} 1700 0 0 1 {name=l103 lab=vbn}
C {lab_pin.sym} 1740 0 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M2I l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l105 lab=vbp}
C {lab_pin.sym} 620 150 0 1 {name=l106 lab=r1_top}
C {lab_pin.sym} 580 120 0 1 {name=l107 lab=vbn}
C {lab_pin.sym} 620 120 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 120 0 0 {name=M2J l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 90 0 1 {name=l109 lab=vbp}
C {lab_pin.sym} 780 150 0 1 {name=l110 lab=r1_top}
C {lab_pin.sym} 740 120 0 1 {name=l111 lab=vbn}
C {lab_pin.sym} 780 120 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 120 0 0 {name=M2K l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 90 0 1 {name=l113 lab=vbp}
C {lab_pin.sym} 940 150 0 1 {name=l114 lab=r1_top}
C {lab_pin.sym} 900 120 0 1 {name=l115 lab=vbn}
C {lab_pin.sym} 940 120 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 120 0 0 {name=M2L l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 90 0 1 {name=l117 lab=vbp}
C {lab_pin.sym} 1100 150 0 1 {name=l118 lab=r1_top}
C {lab_pin.sym} 1060 120 0 1 {name=l119 lab=vbn}
C {lab_pin.sym} 1100 120 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=M2M l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 90 0 1 {name=l121 lab=vbp}
C {lab_pin.sym} 1260 150 0 1 {name=l122 lab=r1_top}
C {lab_pin.sym} 1220 120 0 1 {name=l123 lab=vbn}
C {lab_pin.sym} 1260 120 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M2N l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l125 lab=vbp}
C {lab_pin.sym} 1420 150 0 1 {name=l126 lab=r1_top}
C {lab_pin.sym} 1380 120 0 1 {name=l127 lab=vbn}
C {lab_pin.sym} 1420 120 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 120 0 0 {name=M2O l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 90 0 1 {name=l129 lab=vbp}
C {lab_pin.sym} 1580 150 0 1 {name=l130 lab=r1_top}
C {lab_pin.sym} 1540 120 0 1 {name=l131 lab=vbn}
C {lab_pin.sym} 1580 120 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 120 0 0 {name=M2P l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 90 0 1 {name=l133 lab=vbp}
C {lab_pin.sym} 1740 150 0 1 {name=l134 lab=r1_top}
C {lab_pin.sym} 1700 120 0 1 {name=l135 lab=vbn}
C {lab_pin.sym} 1740 120 0 1 {name=l136 lab=vss}
T {nmos unit 4u/4u in weak inversion at 50 nA, K = 8 from 16 against 2 units} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R1A w=0.5e-6 l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l137 lab=r1_top}
C {lab_pin.sym} 600 330 0 1 {name=l138 lab=r1_1}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=R1B w=0.5e-6 l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 1 {name=l139 lab=r1_1}
C {lab_pin.sym} 720 330 0 1 {name=l140 lab=r1_2}
C {sg13g2_pr/rppd.sym} 840 300 0 0 {name=R1C w=0.5e-6 l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 270 0 1 {name=l141 lab=r1_2}
C {lab_pin.sym} 840 330 0 1 {name=l142 lab=r1_3}
C {sg13g2_pr/rppd.sym} 960 300 0 0 {name=R1D w=0.5e-6 l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 270 0 1 {name=l143 lab=r1_3}
C {lab_pin.sym} 960 330 0 1 {name=l144 lab=r1_foot}
C {capa.sym} 660 400 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 660 370 0 1 {name=l145 lab=r1_top}
C {lab_pin.sym} 660 430 0 1 {name=l146 lab=vss}
C {capa.sym} 780 400 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 780 370 0 1 {name=l147 lab=r1_1}
C {lab_pin.sym} 780 430 0 1 {name=l148 lab=vss}
C {capa.sym} 900 400 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} 900 370 0 1 {name=l149 lab=r1_2}
C {lab_pin.sym} 900 430 0 1 {name=l150 lab=vss}
C {capa.sym} 1020 400 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 1020 370 0 1 {name=l151 lab=r1_3}
C {lab_pin.sym} 1020 430 0 1 {name=l152 lab=vss}
C {capa.sym} 1140 400 0 0 {name=Cw13 m=1 value=2f}
C {lab_pin.sym} 1140 370 0 1 {name=l153 lab=r1_foot}
C {lab_pin.sym} 1140 430 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MRS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l155 lab=r1_foot}
C {lab_pin.sym} 1220 330 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1180 300 0 1 {name=l157 lab=en}
C {lab_pin.sym} 1220 300 0 1 {name=l158 lab=vss}
T {cuts the leakage of the 16 M2 units while disabled, 3.5k on} 1180 370 0 0 0.2 0.2 {}
T {r1 four 180k segments: M2 at high vds gives 72 mV across r1 rather than ut ln 8} 600 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l160 lab=start_src}
C {lab_pin.sym} -20 600 0 1 {name=l161 lab=en_n}
C {lab_pin.sym} 20 600 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MST l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l163 lab=start_src}
C {lab_pin.sym} 20 790 0 1 {name=l164 lab=vbn}
C {lab_pin.sym} -20 760 0 1 {name=l165 lab=start_gate}
C {lab_pin.sym} 20 760 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MSC0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l168 lab=msc_1}
C {lab_pin.sym} 180 600 0 1 {name=l169 lab=vbp}
C {lab_pin.sym} 220 600 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=MSC1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l171 lab=msc_1}
C {lab_pin.sym} 220 710 0 1 {name=l172 lab=msc_2}
C {lab_pin.sym} 180 680 0 1 {name=l173 lab=vbp}
C {lab_pin.sym} 220 680 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 760 0 0 {name=MSC2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l175 lab=msc_2}
C {lab_pin.sym} 220 790 0 1 {name=l176 lab=msc_3}
C {lab_pin.sym} 180 760 0 1 {name=l177 lab=vbp}
C {lab_pin.sym} 220 760 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=MSC3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l179 lab=msc_3}
C {lab_pin.sym} 220 870 0 1 {name=l180 lab=start_gate}
C {lab_pin.sym} 180 840 0 1 {name=l181 lab=vbp}
C {lab_pin.sym} 220 840 0 1 {name=l182 lab=vdd}
C {capa.sym} 270 640 0 0 {name=Cw14 m=1 value=2f}
C {lab_pin.sym} 270 610 0 1 {name=l183 lab=msc_1}
C {lab_pin.sym} 270 670 0 1 {name=l184 lab=vss}
C {capa.sym} 270 720 0 0 {name=Cw15 m=1 value=2f}
C {lab_pin.sym} 270 690 0 1 {name=l185 lab=msc_2}
C {lab_pin.sym} 270 750 0 1 {name=l186 lab=vss}
C {capa.sym} 270 800 0 0 {name=Cw16 m=1 value=2f}
C {lab_pin.sym} 270 770 0 1 {name=l187 lab=msc_3}
C {lab_pin.sym} 270 830 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 760 0 0 {name=MSR l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 1 {name=l189 lab=start_gate}
C {lab_pin.sym} 380 790 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 340 760 0 1 {name=l191 lab=en_n}
C {lab_pin.sym} 380 760 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 760 0 0 {name=CS model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 520 730 0 1 {name=l193 lab=start_gate}
C {lab_pin.sym} 520 790 0 1 {name=l194 lab=vss}
C {capa.sym} 0 900 0 0 {name=Cw17 m=1 value=2f}
C {lab_pin.sym} 0 870 0 1 {name=l195 lab=start_src}
C {lab_pin.sym} 0 930 0 1 {name=l196 lab=vss}
C {capa.sym} 80 900 0 0 {name=Cw18 m=1 value=2f}
C {lab_pin.sym} 80 870 0 1 {name=l197 lab=start_gate}
C {lab_pin.sym} 80 930 0 1 {name=l198 lab=vss}
T {MST injects into vbn until the 1/16 copy MSC has charged CS to vdd, then draws only leakage} -80 960 0 0 0.2 0.2 {}
T {CS holds start_gate low through the ramp, en low discharges it for the next start} -80 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MDT0 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l200 lab=mdt_1}
C {lab_pin.sym} -20 1100 0 1 {name=l201 lab=vbp}
C {lab_pin.sym} 20 1100 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MDT1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l203 lab=mdt_1}
C {lab_pin.sym} 20 1210 0 1 {name=l204 lab=mdt_2}
C {lab_pin.sym} -20 1180 0 1 {name=l205 lab=vbp}
C {lab_pin.sym} 20 1180 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MDT2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l207 lab=mdt_2}
C {lab_pin.sym} 20 1290 0 1 {name=l208 lab=mdt_3}
C {lab_pin.sym} -20 1260 0 1 {name=l209 lab=vbp}
C {lab_pin.sym} 20 1260 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1340 0 0 {name=MDT3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l211 lab=mdt_3}
C {lab_pin.sym} 20 1370 0 1 {name=l212 lab=detect_tail}
C {lab_pin.sym} -20 1340 0 1 {name=l213 lab=vbp}
C {lab_pin.sym} 20 1340 0 1 {name=l214 lab=vdd}
C {capa.sym} 70 1140 0 0 {name=Cw19 m=1 value=2f}
C {lab_pin.sym} 70 1110 0 1 {name=l215 lab=mdt_1}
C {lab_pin.sym} 70 1170 0 1 {name=l216 lab=vss}
C {capa.sym} 70 1220 0 0 {name=Cw20 m=1 value=2f}
C {lab_pin.sym} 70 1190 0 1 {name=l217 lab=mdt_2}
C {lab_pin.sym} 70 1250 0 1 {name=l218 lab=vss}
C {capa.sym} 70 1300 0 0 {name=Cw21 m=1 value=2f}
C {lab_pin.sym} 70 1270 0 1 {name=l219 lab=mdt_3}
C {lab_pin.sym} 70 1330 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=MDAA l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l221 lab=detect_tail}
C {lab_pin.sym} 220 1130 0 1 {name=l222 lab=detect_out}
C {lab_pin.sym} 180 1100 0 1 {name=l223 lab=r1_top}
C {lab_pin.sym} 220 1100 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1100 0 0 {name=MDAB l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l225 lab=detect_tail}
C {lab_pin.sym} 380 1130 0 1 {name=l226 lab=detect_out}
C {lab_pin.sym} 340 1100 0 1 {name=l227 lab=r1_top}
C {lab_pin.sym} 380 1100 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=MDAC l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l229 lab=detect_tail}
C {lab_pin.sym} 540 1130 0 1 {name=l230 lab=detect_out}
C {lab_pin.sym} 500 1100 0 1 {name=l231 lab=r1_top}
C {lab_pin.sym} 540 1100 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1100 0 0 {name=MDB l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1070 0 1 {name=l233 lab=detect_tail}
C {lab_pin.sym} 700 1130 0 1 {name=l234 lab=detect_mirror}
C {lab_pin.sym} 660 1100 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 700 1100 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MDM0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l237 lab=mdm_1}
C {lab_pin.sym} 220 1330 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 180 1300 0 1 {name=l239 lab=detect_mirror}
C {lab_pin.sym} 220 1300 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1380 0 0 {name=MDM1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1350 0 1 {name=l241 lab=mdm_2}
C {lab_pin.sym} 220 1410 0 1 {name=l242 lab=mdm_1}
C {lab_pin.sym} 180 1380 0 1 {name=l243 lab=detect_mirror}
C {lab_pin.sym} 220 1380 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1460 0 0 {name=MDM2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l245 lab=mdm_3}
C {lab_pin.sym} 220 1490 0 1 {name=l246 lab=mdm_2}
C {lab_pin.sym} 180 1460 0 1 {name=l247 lab=detect_mirror}
C {lab_pin.sym} 220 1460 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1540 0 0 {name=MDM3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l249 lab=detect_out}
C {lab_pin.sym} 220 1570 0 1 {name=l250 lab=mdm_3}
C {lab_pin.sym} 180 1540 0 1 {name=l251 lab=detect_mirror}
C {lab_pin.sym} 220 1540 0 1 {name=l252 lab=vss}
C {capa.sym} 270 1340 0 0 {name=Cw22 m=1 value=2f}
C {lab_pin.sym} 270 1310 0 1 {name=l253 lab=mdm_1}
C {lab_pin.sym} 270 1370 0 1 {name=l254 lab=vss}
C {capa.sym} 270 1420 0 0 {name=Cw23 m=1 value=2f}
C {lab_pin.sym} 270 1390 0 1 {name=l255 lab=mdm_2}
C {lab_pin.sym} 270 1450 0 1 {name=l256 lab=vss}
C {capa.sym} 270 1500 0 0 {name=Cw24 m=1 value=2f}
C {lab_pin.sym} 270 1470 0 1 {name=l257 lab=mdm_3}
C {lab_pin.sym} 270 1530 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=MDD0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l259 lab=mdd_1}
C {lab_pin.sym} 380 1330 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 340 1300 0 1 {name=l261 lab=detect_mirror}
C {lab_pin.sym} 380 1300 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1380 0 0 {name=MDD1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1350 0 1 {name=l263 lab=mdd_2}
C {lab_pin.sym} 380 1410 0 1 {name=l264 lab=mdd_1}
C {lab_pin.sym} 340 1380 0 1 {name=l265 lab=detect_mirror}
C {lab_pin.sym} 380 1380 0 1 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1460 0 0 {name=MDD2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1430 0 1 {name=l267 lab=mdd_3}
C {lab_pin.sym} 380 1490 0 1 {name=l268 lab=mdd_2}
C {lab_pin.sym} 340 1460 0 1 {name=l269 lab=detect_mirror}
C {lab_pin.sym} 380 1460 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1540 0 0 {name=MDD3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 1 {name=l271 lab=detect_mirror}
C {lab_pin.sym} 380 1570 0 1 {name=l272 lab=mdd_3}
C {lab_pin.sym} 340 1540 0 1 {name=l273 lab=detect_mirror}
C {lab_pin.sym} 380 1540 0 1 {name=l274 lab=vss}
C {capa.sym} 430 1340 0 0 {name=Cw25 m=1 value=2f}
C {lab_pin.sym} 430 1310 0 1 {name=l275 lab=mdd_1}
C {lab_pin.sym} 430 1370 0 1 {name=l276 lab=vss}
C {capa.sym} 430 1420 0 0 {name=Cw26 m=1 value=2f}
C {lab_pin.sym} 430 1390 0 1 {name=l277 lab=mdd_2}
C {lab_pin.sym} 430 1450 0 1 {name=l278 lab=vss}
C {capa.sym} 430 1500 0 0 {name=Cw27 m=1 value=2f}
C {lab_pin.sym} 430 1470 0 1 {name=l279 lab=mdd_3}
C {lab_pin.sym} 430 1530 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1500 0 0 {name=MDG0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1470 0 1 {name=l281 lab=mdg_1}
C {lab_pin.sym} 900 1530 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 860 1500 0 1 {name=l283 lab=detect_out}
C {lab_pin.sym} 900 1500 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1580 0 0 {name=MDG1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1550 0 1 {name=l285 lab=sense}
C {lab_pin.sym} 900 1610 0 1 {name=l286 lab=mdg_1}
C {lab_pin.sym} 860 1580 0 1 {name=l287 lab=detect_out}
C {lab_pin.sym} 900 1580 0 1 {name=l288 lab=vss}
C {capa.sym} 950 1540 0 0 {name=Cw28 m=1 value=2f}
C {lab_pin.sym} 950 1510 0 1 {name=l289 lab=mdg_1}
C {lab_pin.sym} 950 1570 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1100 0 0 {name=MDP0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1070 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 900 1130 0 1 {name=l292 lab=mdp_1}
C {lab_pin.sym} 860 1100 0 1 {name=l293 lab=vbp}
C {lab_pin.sym} 900 1100 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1180 0 0 {name=MDP1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1150 0 1 {name=l295 lab=mdp_1}
C {lab_pin.sym} 900 1210 0 1 {name=l296 lab=mdp_2}
C {lab_pin.sym} 860 1180 0 1 {name=l297 lab=vbp}
C {lab_pin.sym} 900 1180 0 1 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1260 0 0 {name=MDP2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1230 0 1 {name=l299 lab=mdp_2}
C {lab_pin.sym} 900 1290 0 1 {name=l300 lab=mdp_3}
C {lab_pin.sym} 860 1260 0 1 {name=l301 lab=vbp}
C {lab_pin.sym} 900 1260 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1340 0 0 {name=MDP3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1310 0 1 {name=l303 lab=mdp_3}
C {lab_pin.sym} 900 1370 0 1 {name=l304 lab=sense}
C {lab_pin.sym} 860 1340 0 1 {name=l305 lab=vbp}
C {lab_pin.sym} 900 1340 0 1 {name=l306 lab=vdd}
C {capa.sym} 950 1140 0 0 {name=Cw29 m=1 value=2f}
C {lab_pin.sym} 950 1110 0 1 {name=l307 lab=mdp_1}
C {lab_pin.sym} 950 1170 0 1 {name=l308 lab=vss}
C {capa.sym} 950 1220 0 0 {name=Cw30 m=1 value=2f}
C {lab_pin.sym} 950 1190 0 1 {name=l309 lab=mdp_2}
C {lab_pin.sym} 950 1250 0 1 {name=l310 lab=vss}
C {capa.sym} 950 1300 0 0 {name=Cw31 m=1 value=2f}
C {lab_pin.sym} 950 1270 0 1 {name=l311 lab=mdp_3}
C {lab_pin.sym} 950 1330 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=MDR l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l313 lab=sense}
C {lab_pin.sym} 1060 1530 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l315 lab=en_n}
C {lab_pin.sym} 1060 1500 0 1 {name=l316 lab=vss}
C {capa.sym} 1200 1800 0 0 {name=Cw32 m=1 value=2f}
C {lab_pin.sym} 1200 1770 0 1 {name=l317 lab=detect_tail}
C {lab_pin.sym} 1200 1830 0 1 {name=l318 lab=vss}
C {capa.sym} 1280 1800 0 0 {name=Cw33 m=1 value=2f}
C {lab_pin.sym} 1280 1770 0 1 {name=l319 lab=detect_out}
C {lab_pin.sym} 1280 1830 0 1 {name=l320 lab=vss}
C {capa.sym} 1360 1800 0 0 {name=Cw34 m=1 value=2f}
C {lab_pin.sym} 1360 1770 0 1 {name=l321 lab=detect_mirror}
C {lab_pin.sym} 1360 1830 0 1 {name=l322 lab=vss}
C {capa.sym} 1440 1800 0 0 {name=Cw35 m=1 value=2f}
C {lab_pin.sym} 1440 1770 0 1 {name=l323 lab=sense}
C {lab_pin.sym} 1440 1830 0 1 {name=l324 lab=vss}
T {pair 3:1 with gates on r1_top and vss tips over at n ut ln 3, about half the voltage across r1} -80 1660 0 0 0.2 0.2 {}
T {tail (1/27) and pull-up (1/16) are small copies of I, stacks stay saturated at ff and 70 C} -80 1690 0 0 0.2 0.2 {}
T {reset devices small for gate leakage while disabled} 1040 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MIP1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 1520 1130 0 1 {name=l326 lab=ok_n}
C {lab_pin.sym} 1480 1100 0 1 {name=l327 lab=sense}
C {lab_pin.sym} 1520 1100 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1100 0 0 {name=MIP3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1070 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 1360 1130 0 1 {name=l330 lab=ok_n}
C {lab_pin.sym} 1320 1100 0 1 {name=l331 lab=start_gate}
C {lab_pin.sym} 1360 1100 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1260 0 0 {name=MIN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l333 lab=ok_n}
C {lab_pin.sym} 1520 1290 0 1 {name=l334 lab=ok_mid}
C {lab_pin.sym} 1480 1260 0 1 {name=l335 lab=sense}
C {lab_pin.sym} 1520 1260 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1340 0 0 {name=MIN3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1310 0 1 {name=l337 lab=ok_mid}
C {lab_pin.sym} 1520 1370 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 1480 1340 0 1 {name=l339 lab=start_gate}
C {lab_pin.sym} 1520 1340 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1100 0 0 {name=MIP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 1720 1130 0 1 {name=l342 lab=bias_ok}
C {lab_pin.sym} 1680 1100 0 1 {name=l343 lab=ok_n}
C {lab_pin.sym} 1720 1100 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1260 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1230 0 1 {name=l345 lab=bias_ok}
C {lab_pin.sym} 1720 1290 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 1680 1260 0 1 {name=l347 lab=ok_n}
C {lab_pin.sym} 1720 1260 0 1 {name=l348 lab=vss}
C {capa.sym} 1900 1100 0 0 {name=Cw36 m=1 value=2f}
C {lab_pin.sym} 1900 1070 0 1 {name=l349 lab=ok_mid}
C {lab_pin.sym} 1900 1130 0 1 {name=l350 lab=vss}
C {capa.sym} 1980 1100 0 0 {name=Cw37 m=1 value=2f}
C {lab_pin.sym} 1980 1070 0 1 {name=l351 lab=ok_n}
C {lab_pin.sym} 1980 1130 0 1 {name=l352 lab=vss}
T {long nand inputs limit crowbar on slow edges, start_gate keeps bias_ok low until start-up ends} 1480 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MEP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l354 lab=en_n}
C {lab_pin.sym} 1480 600 0 1 {name=l355 lab=en}
C {lab_pin.sym} 1520 600 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 760 0 0 {name=MEN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 1 {name=l357 lab=en_n}
C {lab_pin.sym} 1520 790 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1480 760 0 1 {name=l359 lab=en}
C {lab_pin.sym} 1520 760 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MXP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 1720 630 0 1 {name=l362 lab=vbp}
C {lab_pin.sym} 1680 600 0 1 {name=l363 lab=en}
C {lab_pin.sym} 1720 600 0 1 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 760 0 0 {name=MXN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 730 0 1 {name=l365 lab=vbn}
C {lab_pin.sym} 1720 790 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 1680 760 0 1 {name=l367 lab=en_n}
C {lab_pin.sym} 1720 760 0 1 {name=l368 lab=vss}
C {capa.sym} 1900 600 0 0 {name=Cw38 m=1 value=2f}
C {lab_pin.sym} 1900 570 0 1 {name=l369 lab=en_n}
C {lab_pin.sym} 1900 630 0 1 {name=l370 lab=vss}
T {enable switches at minimum area, off at vgs = 0 while running} 1480 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MPU1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 2420 630 0 1 {name=l372 lab=ibias1}
C {lab_pin.sym} 2380 600 0 1 {name=l373 lab=en}
C {lab_pin.sym} 2420 600 0 1 {name=l374 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MPU2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 2620 630 0 1 {name=l376 lab=ibias2}
C {lab_pin.sym} 2580 600 0 1 {name=l377 lab=en}
C {lab_pin.sym} 2620 600 0 1 {name=l378 lab=vdd}
T {tail references pulled to vdd while disabled, so that the sinks' leakage is not copied into the comparator tails} 2380 680 0 0 0.2 0.2 {}

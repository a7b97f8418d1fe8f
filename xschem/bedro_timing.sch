v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=ichg}
C {iopin.sym} -600 -610 0 0 {name=p4 lab=vth}
C {iopin.sym} -600 -580 0 0 {name=p5 lab=vc1}
C {iopin.sym} -600 -550 0 0 {name=p6 lab=vc2}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=q}
C {ipin.sym} -600 -490 0 0 {name=p8 lab=qn}
C {ipin.sym} -600 -460 0 0 {name=p9 lab=rstb}
C {ipin.sym} -600 -430 0 0 {name=p10 lab=trim0}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=trim1}
C {ipin.sym} -600 -370 0 0 {name=p12 lab=trim2}
C {ipin.sym} -600 -340 0 0 {name=p13 lab=trim3}
C {ipin.sym} -600 -310 0 0 {name=p14 lab=trim4}
T {r2: about 3 Mohm of rppd in six segments, vth = ithr * r2 near 0.3 V} -300 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=R2A w=0.5e-6 l=980e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -630 0 1 {name=l1 lab=vth}
C {lab_pin.sym} -300 -570 0 1 {name=l2 lab=r2n1}
C {sg13g2_pr/rppd.sym} -220 -600 0 0 {name=R2B w=0.5e-6 l=980e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -220 -630 0 1 {name=l3 lab=r2n1}
C {lab_pin.sym} -220 -570 0 1 {name=l4 lab=r2n2}
C {capa.sym} -260 -500 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} -260 -530 0 1 {name=l5 lab=r2n1}
C {lab_pin.sym} -260 -470 0 1 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} -140 -600 0 0 {name=R2C w=0.5e-6 l=980e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 -630 0 1 {name=l7 lab=r2n2}
C {lab_pin.sym} -140 -570 0 1 {name=l8 lab=r2n3}
C {capa.sym} -180 -500 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} -180 -530 0 1 {name=l9 lab=r2n2}
C {lab_pin.sym} -180 -470 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} -60 -600 0 0 {name=R2D w=0.5e-6 l=980e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -630 0 1 {name=l11 lab=r2n3}
C {lab_pin.sym} -60 -570 0 1 {name=l12 lab=r2n4}
C {capa.sym} -100 -500 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} -100 -530 0 1 {name=l13 lab=r2n3}
C {lab_pin.sym} -100 -470 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -600 0 0 {name=R2E w=0.5e-6 l=980e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -630 0 1 {name=l15 lab=r2n4}
C {lab_pin.sym} 20 -570 0 1 {name=l16 lab=r2n5}
C {capa.sym} -20 -500 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} -20 -530 0 1 {name=l17 lab=r2n4}
C {lab_pin.sym} -20 -470 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=R2F w=0.5e-6 l=980e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -630 0 1 {name=l19 lab=r2n5}
C {lab_pin.sym} 100 -570 0 1 {name=l20 lab=vss}
C {capa.sym} 60 -500 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 60 -530 0 1 {name=l21 lab=r2n5}
C {lab_pin.sym} 60 -470 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 -600 0 0 {name=CVTH model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l23 lab=vth}
C {lab_pin.sym} 220 -570 0 1 {name=l24 lab=vss}
T {2 pf on vth against kt/c and the copy noise} 240 -560 0 0 0.2 0.2 {}
T {steering pmos with bulk on ichg, so body effect does not eat the copy headroom} -300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -380 0 0 {name=MS1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -410 0 1 {name=l25 lab=ichg}
C {lab_pin.sym} -280 -350 0 1 {name=l26 lab=vc1}
C {lab_pin.sym} -320 -380 0 1 {name=l27 lab=qn}
C {lab_pin.sym} -280 -380 0 1 {name=l28 lab=ichg}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -380 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -410 0 1 {name=l29 lab=ichg}
C {lab_pin.sym} -130 -350 0 1 {name=l30 lab=vc2}
C {lab_pin.sym} -170 -380 0 1 {name=l31 lab=q}
C {lab_pin.sym} -130 -380 0 1 {name=l32 lab=ichg}
T {discharge switches narrow and short for the least leak from the ramp} 0 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l33 lab=vc1}
C {lab_pin.sym} 20 -350 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 -380 0 1 {name=l35 lab=qn}
C {lab_pin.sym} 20 -380 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -380 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -410 0 1 {name=l37 lab=vc2}
C {lab_pin.sym} 170 -350 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 130 -380 0 1 {name=l39 lab=q}
C {lab_pin.sym} 170 -380 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=MD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l41 lab=vc2}
C {lab_pin.sym} 320 -350 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 280 -380 0 1 {name=l43 lab=rstb}
C {lab_pin.sym} 320 -380 0 1 {name=l44 lab=vss}
T {c2 also cleared in reset} 320 -340 0 0 0.2 0.2 {}
T {cmin about 3.6 pf a side, set from the measured td so that tt lands on code 13, unit 2 % of cmin, bit k adds 2^k units} -300 -260 0 0 0.2 0.2 {}
T {off leakage of the lv nmos grows with w and, through its halo, with l: at ff and 70 C a 2u/0.13u switch leaks 0.95 na and a 1u/10u one 1.2 na, a 0.3u/0.13u one 0.14 na, so every switch on a ramp is 0.3u/0.13u} -300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=C1 model=cap_cmim w=49.3e-6 l=49.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 1 {name=l45 lab=vc1}
C {lab_pin.sym} -300 -170 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 -200 0 0 {name=CT10 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -230 0 1 {name=l47 lab=vc1}
C {lab_pin.sym} -150 -170 0 1 {name=l48 lab=t1b0}
C {sg13g2_pr/sg13_lv_nmos.sym} -90 -110 0 0 {name=MT10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -70 -140 0 1 {name=l49 lab=t1b0}
C {lab_pin.sym} -70 -80 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -110 -110 0 1 {name=l51 lab=trim0}
C {lab_pin.sym} -70 -110 0 1 {name=l52 lab=vss}
C {capa.sym} -40 -170 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} -40 -200 0 1 {name=l53 lab=t1b0}
C {lab_pin.sym} -40 -140 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CT11 model=cap_cmim w=7.0e-6 l=7.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l55 lab=vc1}
C {lab_pin.sym} 0 -170 0 1 {name=l56 lab=t1b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -110 0 0 {name=MT11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 1 {name=l57 lab=t1b1}
C {lab_pin.sym} 80 -80 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 40 -110 0 1 {name=l59 lab=trim1}
C {lab_pin.sym} 80 -110 0 1 {name=l60 lab=vss}
C {capa.sym} 110 -170 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 110 -200 0 1 {name=l61 lab=t1b1}
C {lab_pin.sym} 110 -140 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 -200 0 0 {name=CT12 model=cap_cmim w=7.0e-6 l=7.0e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 150 -230 0 1 {name=l63 lab=vc1}
C {lab_pin.sym} 150 -170 0 1 {name=l64 lab=t1b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 -110 0 0 {name=MT12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -140 0 1 {name=l65 lab=t1b2}
C {lab_pin.sym} 230 -80 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 190 -110 0 1 {name=l67 lab=trim2}
C {lab_pin.sym} 230 -110 0 1 {name=l68 lab=vss}
C {capa.sym} 260 -170 0 0 {name=Cw8 m=1 value=2f}
C {lab_pin.sym} 260 -200 0 1 {name=l69 lab=t1b2}
C {lab_pin.sym} 260 -140 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CT13 model=cap_cmim w=7.0e-6 l=7.0e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l71 lab=vc1}
C {lab_pin.sym} 300 -170 0 1 {name=l72 lab=t1b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -110 0 0 {name=MT13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -140 0 1 {name=l73 lab=t1b3}
C {lab_pin.sym} 380 -80 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 340 -110 0 1 {name=l75 lab=trim3}
C {lab_pin.sym} 380 -110 0 1 {name=l76 lab=vss}
C {capa.sym} 410 -170 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 410 -200 0 1 {name=l77 lab=t1b3}
C {lab_pin.sym} 410 -140 0 1 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 -200 0 0 {name=CT14 model=cap_cmim w=7.0e-6 l=7.0e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 450 -230 0 1 {name=l79 lab=vc1}
C {lab_pin.sym} 450 -170 0 1 {name=l80 lab=t1b4}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 -110 0 0 {name=MT14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -140 0 1 {name=l81 lab=t1b4}
C {lab_pin.sym} 530 -80 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 490 -110 0 1 {name=l83 lab=trim4}
C {lab_pin.sym} 530 -110 0 1 {name=l84 lab=vss}
C {capa.sym} 560 -170 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 560 -200 0 1 {name=l85 lab=t1b4}
C {lab_pin.sym} 560 -140 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C2 model=cap_cmim w=49.3e-6 l=49.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 1 {name=l87 lab=vc2}
C {lab_pin.sym} -300 30 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -150 0 0 0 {name=CT20 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -30 0 1 {name=l89 lab=vc2}
C {lab_pin.sym} -150 30 0 1 {name=l90 lab=t2b0}
C {sg13g2_pr/sg13_lv_nmos.sym} -90 90 0 0 {name=MT20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -70 60 0 1 {name=l91 lab=t2b0}
C {lab_pin.sym} -70 120 0 1 {name=l92 lab=vss}
C {lab_pin.sym} -110 90 0 1 {name=l93 lab=trim0}
C {lab_pin.sym} -70 90 0 1 {name=l94 lab=vss}
C {capa.sym} -40 30 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} -40 0 0 1 {name=l95 lab=t2b0}
C {lab_pin.sym} -40 60 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CT21 model=cap_cmim w=7.0e-6 l=7.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l97 lab=vc2}
C {lab_pin.sym} 0 30 0 1 {name=l98 lab=t2b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 90 0 0 {name=MT21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 1 {name=l99 lab=t2b1}
C {lab_pin.sym} 80 120 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 40 90 0 1 {name=l101 lab=trim1}
C {lab_pin.sym} 80 90 0 1 {name=l102 lab=vss}
C {capa.sym} 110 30 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 110 0 0 1 {name=l103 lab=t2b1}
C {lab_pin.sym} 110 60 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=CT22 model=cap_cmim w=7.0e-6 l=7.0e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 1 {name=l105 lab=vc2}
C {lab_pin.sym} 150 30 0 1 {name=l106 lab=t2b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 90 0 0 {name=MT22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 60 0 1 {name=l107 lab=t2b2}
C {lab_pin.sym} 230 120 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 190 90 0 1 {name=l109 lab=trim2}
C {lab_pin.sym} 230 90 0 1 {name=l110 lab=vss}
C {capa.sym} 260 30 0 0 {name=Cw13 m=1 value=2f}
C {lab_pin.sym} 260 0 0 1 {name=l111 lab=t2b2}
C {lab_pin.sym} 260 60 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CT23 model=cap_cmim w=7.0e-6 l=7.0e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l113 lab=vc2}
C {lab_pin.sym} 300 30 0 1 {name=l114 lab=t2b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 90 0 0 {name=MT23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 1 {name=l115 lab=t2b3}
C {lab_pin.sym} 380 120 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 340 90 0 1 {name=l117 lab=trim3}
C {lab_pin.sym} 380 90 0 1 {name=l118 lab=vss}
C {capa.sym} 410 30 0 0 {name=Cw14 m=1 value=2f}
C {lab_pin.sym} 410 0 0 1 {name=l119 lab=t2b3}
C {lab_pin.sym} 410 60 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=CT24 model=cap_cmim w=7.0e-6 l=7.0e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 1 {name=l121 lab=vc2}
C {lab_pin.sym} 450 30 0 1 {name=l122 lab=t2b4}
C {sg13g2_pr/sg13_lv_nmos.sym} 510 90 0 0 {name=MT24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 60 0 1 {name=l123 lab=t2b4}
C {lab_pin.sym} 530 120 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 490 90 0 1 {name=l125 lab=trim4}
C {lab_pin.sym} 530 90 0 1 {name=l126 lab=vss}
C {capa.sym} 560 30 0 0 {name=Cw15 m=1 value=2f}
C {lab_pin.sym} 560 0 0 1 {name=l127 lab=t2b4}
C {lab_pin.sym} 560 60 0 1 {name=l128 lab=vss}
T {an off bit floats on its switch drain, so the switch leak sets how much of it the ramp still sees} -300 180 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -580 0 0 {name=p5 lab=ibias}
C {opin.sym} -600 -550 0 0 {name=p6 lab=out}
T {symmetrical single-stage ota of AGSPICE section 2 (Evolvable system based on genetic algorithms integrated with SPICE, applied to a CMOS operational transconductance amplifier, title translated from Portuguese), here with a pmos input pair} 600 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M10a l=4u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -20 -600 0 1 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -600 0 0 {name=M10b l=4u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -630 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 140 -570 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} 100 -600 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 140 -600 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -600 0 0 {name=M9a l=4u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 260 -570 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 220 -600 0 1 {name=l11 lab=ibias}
C {lab_pin.sym} 260 -600 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -600 0 0 {name=M9b l=4u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -630 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 -570 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 340 -600 0 1 {name=l15 lab=ibias}
C {lab_pin.sym} 380 -600 0 1 {name=l16 lab=vdd}
T {tail mirror 1 to 1 at gm/id 17, vdsat near 0.12 V for the ss_cold headroom} 0 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1a l=10u w=0.83u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 20 -370 0 1 {name=l18 lab=n1}
C {lab_pin.sym} -20 -400 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -400 0 0 {name=M1b l=10u w=0.83u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -430 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 140 -370 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 100 -400 0 1 {name=l23 lab=inn}
C {lab_pin.sym} 140 -400 0 1 {name=l24 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -400 0 0 {name=M2a l=10u w=0.83u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -430 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 260 -370 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 220 -400 0 1 {name=l27 lab=inp}
C {lab_pin.sym} 260 -400 0 1 {name=l28 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -400 0 0 {name=M2b l=10u w=0.83u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -430 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 380 -370 0 1 {name=l30 lab=n2}
C {lab_pin.sym} 340 -400 0 1 {name=l31 lab=inp}
C {lab_pin.sym} 380 -400 0 1 {name=l32 lab=tail}
T {input pair gm/id 22 with 16.6 um2 a side for offset, bulk on tail for headroom} 0 -480 0 0 0.2 0.2 {}
T {inp drives m2, so out rises as inp passes inn} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3a l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 20 -170 0 1 {name=l34 lab=s3}
C {lab_pin.sym} -20 -200 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 20 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3b l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l37 lab=s3}
C {lab_pin.sym} 20 -70 0 1 {name=l38 lab=vss}
C {lab_pin.sym} -20 -100 0 1 {name=l39 lab=n1}
C {lab_pin.sym} 20 -100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -200 0 0 {name=M4a l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -230 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 140 -170 0 1 {name=l42 lab=s4}
C {lab_pin.sym} 100 -200 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 140 -200 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -100 0 0 {name=M4b l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -130 0 1 {name=l45 lab=s4}
C {lab_pin.sym} 140 -70 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 100 -100 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 140 -100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -200 0 0 {name=M5a l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=l49 lab=n5}
C {lab_pin.sym} 260 -170 0 1 {name=l50 lab=s5}
C {lab_pin.sym} 220 -200 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 260 -200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 0 {name=M5b l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l53 lab=s5}
C {lab_pin.sym} 260 -70 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l55 lab=n1}
C {lab_pin.sym} 260 -100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=M6a l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -230 0 1 {name=l57 lab=out}
C {lab_pin.sym} 380 -170 0 1 {name=l58 lab=s6}
C {lab_pin.sym} 340 -200 0 1 {name=l59 lab=n2}
C {lab_pin.sym} 380 -200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -100 0 0 {name=M6b l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -130 0 1 {name=l61 lab=s6}
C {lab_pin.sym} 380 -70 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l63 lab=n2}
C {lab_pin.sym} 380 -100 0 1 {name=l64 lab=vss}
T {nmos loads and mirrors at B = 1 and gm/id 17, two 10 um devices in series for va6 and offset} 0 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M7a l=10u w=0.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l66 lab=n5}
C {lab_pin.sym} 580 -400 0 1 {name=l67 lab=n5}
C {lab_pin.sym} 620 -400 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 0 {name=M7b l=10u w=0.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -430 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 740 -370 0 1 {name=l70 lab=n5}
C {lab_pin.sym} 700 -400 0 1 {name=l71 lab=n5}
C {lab_pin.sym} 740 -400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 0 {name=M8a l=10u w=0.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860 -370 0 1 {name=l74 lab=out}
C {lab_pin.sym} 820 -400 0 1 {name=l75 lab=n5}
C {lab_pin.sym} 860 -400 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=M8b l=10u w=0.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 980 -370 0 1 {name=l78 lab=out}
C {lab_pin.sym} 940 -400 0 1 {name=l79 lab=n5}
C {lab_pin.sym} 980 -400 0 1 {name=l80 lab=vdd}
T {pmos mirror 1 to 1 at gm/id 17, l 10 um for va8} 600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -600 0 0 {name=DD1 l=4u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1100 -570 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1060 -600 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1100 -600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=DD2 l=4u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1220 -570 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1180 -600 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 -600 0 1 {name=l104 lab=vdd}
T {tail mirror dummies at both ends of its row, its size, all on vdd, dropped by lvs as shorted} 1080 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -400 0 0 {name=DA1 l=10u w=0.83u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 1 {name=l105 lab=tail}
C {lab_pin.sym} 1100 -370 0 1 {name=l106 lab=tail}
C {lab_pin.sym} 1060 -400 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 1100 -400 0 1 {name=l108 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=DA2 l=10u w=0.83u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 1220 -370 0 1 {name=l110 lab=tail}
C {lab_pin.sym} 1180 -400 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 1220 -400 0 1 {name=l112 lab=tail}
T {input pair dummies at both ends of its common-centroid row, its size, all on tail like its well} 1080 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -400 0 0 {name=DC1 l=10u w=0.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1340 -370 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1300 -400 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1340 -400 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -400 0 0 {name=DC2 l=10u w=0.34u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -430 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1460 -370 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1420 -400 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1460 -400 0 1 {name=l120 lab=vdd}
T {pmos mirror dummies at both ends of its row, its size, all on vdd} 1320 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=DB1 l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1100 -170 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1060 -200 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1100 -200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=DB2 l=10u w=0.39u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1220 -170 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1180 -200 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 -200 0 1 {name=l128 lab=vss}
T {nmos row dummies at both ends, one 10 um half of m3 to m6 each, all on vss} 1080 -280 0 0 0.2 0.2 {}
T {estimated wire of 2 fF on every internal net, left out of the lvs netlist and replaced by extraction in the drawn view} 0 20 0 0 0.2 0.2 {}
C {capa.sym} 0 100 0 0 {name=Cw1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 70 0 1 {name=lw1a lab=tail}
C {lab_pin.sym} 0 130 0 1 {name=lw1b lab=vss}
C {capa.sym} 100 100 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 70 0 1 {name=lw2a lab=n1}
C {lab_pin.sym} 100 130 0 1 {name=lw2b lab=vss}
C {capa.sym} 200 100 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 70 0 1 {name=lw3a lab=n2}
C {lab_pin.sym} 200 130 0 1 {name=lw3b lab=vss}
C {capa.sym} 300 100 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 70 0 1 {name=lw4a lab=s3}
C {lab_pin.sym} 300 130 0 1 {name=lw4b lab=vss}
C {capa.sym} 400 100 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 70 0 1 {name=lw5a lab=s4}
C {lab_pin.sym} 400 130 0 1 {name=lw5b lab=vss}
C {capa.sym} 500 100 0 0 {name=Cw6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 70 0 1 {name=lw6a lab=s5}
C {lab_pin.sym} 500 130 0 1 {name=lw6b lab=vss}
C {capa.sym} 600 100 0 0 {name=Cw7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 70 0 1 {name=lw7a lab=s6}
C {lab_pin.sym} 600 130 0 1 {name=lw7b lab=vss}
C {capa.sym} 700 100 0 0 {name=Cw8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 70 0 1 {name=lw8a lab=n5}
C {lab_pin.sym} 700 130 0 1 {name=lw8b lab=vss}

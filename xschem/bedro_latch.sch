v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=r}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=s}
C {ipin.sym} -600 -580 0 0 {name=p5 lab=en}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=bias_ok}
C {opin.sym} -600 -520 0 0 {name=p7 lab=q}
C {opin.sym} -600 -490 0 0 {name=p8 lab=qn}
C {opin.sym} -600 -460 0 0 {name=p9 lab=rstb}
C {opin.sym} -600 -430 0 0 {name=p10 lab=clk}
C {opin.sym} -600 -400 0 0 {name=p11 lab=rst_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mnand_en l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=reset}
C {lab_pin.sym} 220 30 0 1 {name=l2 lab=nand_mid}
C {lab_pin.sym} 180 0 0 1 {name=l3 lab=en}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {nand2, en at the output} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=Mnand_ok l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=nand_mid}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l7 lab=bias_ok}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=Mpand_en l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=reset}
C {lab_pin.sym} 700 0 0 1 {name=l11 lab=en}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {en low cuts the stack for any bias_ok} 680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=Mpand_ok l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=reset}
C {lab_pin.sym} 960 0 0 1 {name=l15 lab=bias_ok}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=Mnrst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=rst_n}
C {lab_pin.sym} 1260 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=reset}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vss}
T {rst_n} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mprst l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=rst_n}
C {lab_pin.sym} 1480 0 0 1 {name=l23 lab=reset}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=Mnrstb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=rstb}
C {lab_pin.sym} 1780 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1740 0 0 1 {name=l27 lab=rst_n}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=vss}
T {rstb driver, 15 fF} 1720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=Mprstb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2040 30 0 1 {name=l30 lab=rstb}
C {lab_pin.sym} 2000 0 0 1 {name=l31 lab=rst_n}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mrdown1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=lrd1 lab=r}
C {lab_pin.sym} 180 300 0 1 {name=lrg1 lab=reset}
C {lab_pin.sym} 220 300 0 1 {name=lrb1 lab=vss}
N 220 330 220 370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mrdown2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 1 {name=lrg2 lab=reset}
C {lab_pin.sym} 220 400 0 1 {name=lrb2 lab=vss}
C {lab_pin.sym} 220 430 0 1 {name=lrs2 lab=vss}
N 220 350 280 350 {}
C {lab_wire.sym} 250 350 0 0 {name=lrmid sig_type=std_logic lab=rdown_mid}
C {capa.sym} 280 380 0 0 {name=Cw10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 280 410 0 1 {name=lrw lab=vss}
T {pull-downs of two 0.15/0.13 in series: their leak at ff and 70 C subtracts from the comparator's weak output and acts as an offset, and the stack cuts that share of the 70 C drift at ff_hot from -0.74 % to +0.05 %} 100 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=Msdown1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=lsd1 lab=s}
C {lab_pin.sym} 440 300 0 1 {name=lsg1 lab=reset}
C {lab_pin.sym} 480 300 0 1 {name=lsb1 lab=vss}
N 480 330 480 370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 400 0 0 {name=Msdown2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 400 0 1 {name=lsg2 lab=reset}
C {lab_pin.sym} 480 400 0 1 {name=lsb2 lab=vss}
C {lab_pin.sym} 480 430 0 1 {name=lss2 lab=vss}
N 480 350 540 350 {}
C {lab_wire.sym} 510 350 0 0 {name=lsmid sig_type=std_logic lab=sdown_mid}
C {capa.sym} 540 380 0 0 {name=Cw11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 540 410 0 1 {name=lsw lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=Mpa_rst l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 740 330 0 1 {name=l42 lab=stack_a1}
C {lab_pin.sym} 700 300 0 1 {name=l43 lab=reset}
C {lab_pin.sym} 740 300 0 1 {name=l44 lab=vdd}
T {nor3 of r, latch_qb and reset} 680 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=Mpa_fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l45 lab=stack_a1}
C {lab_pin.sym} 1000 330 0 1 {name=l46 lab=stack_a2}
C {lab_pin.sym} 960 300 0 1 {name=l47 lab=latch_qb}
C {lab_pin.sym} 1000 300 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 300 0 0 {name=Mpa_in l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 270 0 1 {name=l49 lab=stack_a2}
C {lab_pin.sym} 1260 330 0 1 {name=l50 lab=latch_q}
C {lab_pin.sym} 1220 300 0 1 {name=l51 lab=r}
C {lab_pin.sym} 1260 300 0 1 {name=l52 lab=vdd}
T {long input, about 1.5 fF} 1200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=Mna_in l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l53 lab=latch_q}
C {lab_pin.sym} 1520 330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1480 300 0 1 {name=l55 lab=r}
C {lab_pin.sym} 1520 300 0 1 {name=l56 lab=vss}
T {long input, limits crowbar} 1460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 300 0 0 {name=Mna_fb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 270 0 1 {name=l57 lab=latch_q}
C {lab_pin.sym} 1780 330 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1740 300 0 1 {name=l59 lab=latch_qb}
C {lab_pin.sym} 1780 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 300 0 0 {name=Mna_rst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 270 0 1 {name=l61 lab=latch_q}
C {lab_pin.sym} 2040 330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2000 300 0 1 {name=l63 lab=reset}
C {lab_pin.sym} 2040 300 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mpb_fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l66 lab=stack_b}
C {lab_pin.sym} 180 600 0 1 {name=l67 lab=latch_q}
C {lab_pin.sym} 220 600 0 1 {name=l68 lab=vdd}
T {nor2 of s and latch_q} 160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=Mpb_in l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l69 lab=stack_b}
C {lab_pin.sym} 480 630 0 1 {name=l70 lab=latch_qb}
C {lab_pin.sym} 440 600 0 1 {name=l71 lab=s}
C {lab_pin.sym} 480 600 0 1 {name=l72 lab=vdd}
T {long input, about 1.5 fF} 420 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=Mnb_in l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l73 lab=latch_qb}
C {lab_pin.sym} 740 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 700 600 0 1 {name=l75 lab=s}
C {lab_pin.sym} 740 600 0 1 {name=l76 lab=vss}
T {long input, limits crowbar} 680 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=Mnb_fb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l77 lab=latch_qb}
C {lab_pin.sym} 1000 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 960 600 0 1 {name=l79 lab=latch_q}
C {lab_pin.sym} 1000 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=Mnbuf l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l81 lab=buffer_n}
C {lab_pin.sym} 1260 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=latch_q}
C {lab_pin.sym} 1260 600 0 1 {name=l84 lab=vss}
T {first buffer stage} 1200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mpbuf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l86 lab=buffer_n}
C {lab_pin.sym} 1480 600 0 1 {name=l87 lab=latch_q}
C {lab_pin.sym} 1520 600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=Mnq l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l89 lab=q}
C {lab_pin.sym} 1780 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1740 600 0 1 {name=l91 lab=buffer_n}
C {lab_pin.sym} 1780 600 0 1 {name=l92 lab=vss}
T {q driver, 30 fF} 1720 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 600 0 0 {name=Mpq l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2040 630 0 1 {name=l94 lab=q}
C {lab_pin.sym} 2000 600 0 1 {name=l95 lab=buffer_n}
C {lab_pin.sym} 2040 600 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=Mnqn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l97 lab=qn}
C {lab_pin.sym} 220 930 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 180 900 0 1 {name=l99 lab=q}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=vss}
T {qn from the buffered q, never from latch_qb} 160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 900 0 0 {name=Mpqn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 480 930 0 1 {name=l102 lab=qn}
C {lab_pin.sym} 440 900 0 1 {name=l103 lab=q}
C {lab_pin.sym} 480 900 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=Mnclk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l105 lab=clk}
C {lab_pin.sym} 740 930 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 700 900 0 1 {name=l107 lab=buffer_n}
C {lab_pin.sym} 740 900 0 1 {name=l108 lab=vss}
T {clk driver} 680 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 900 0 0 {name=Mpclk l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1000 930 0 1 {name=l110 lab=clk}
C {lab_pin.sym} 960 900 0 1 {name=l111 lab=buffer_n}
C {lab_pin.sym} 1000 900 0 1 {name=l112 lab=vdd}
C {capa.sym} 200 1300 0 0 {name=Cw1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1270 0 1 {name=l113 lab=reset}
C {lab_pin.sym} 200 1330 0 1 {name=l114 lab=vss}
C {capa.sym} 320 1300 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 320 1270 0 1 {name=l115 lab=nand_mid}
C {lab_pin.sym} 320 1330 0 1 {name=l116 lab=vss}
C {capa.sym} 440 1300 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 440 1270 0 1 {name=l117 lab=rst_n}
C {lab_pin.sym} 440 1330 0 1 {name=l118 lab=vss}
C {capa.sym} 560 1300 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 1270 0 1 {name=l119 lab=stack_a1}
C {lab_pin.sym} 560 1330 0 1 {name=l120 lab=vss}
C {capa.sym} 680 1300 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 680 1270 0 1 {name=l121 lab=stack_a2}
C {lab_pin.sym} 680 1330 0 1 {name=l122 lab=vss}
C {capa.sym} 800 1300 0 0 {name=Cw6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 1270 0 1 {name=l123 lab=stack_b}
C {lab_pin.sym} 800 1330 0 1 {name=l124 lab=vss}
C {capa.sym} 920 1300 0 0 {name=Cw7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 920 1270 0 1 {name=l125 lab=latch_q}
C {lab_pin.sym} 920 1330 0 1 {name=l126 lab=vss}
C {capa.sym} 1040 1300 0 0 {name=Cw8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 1270 0 1 {name=l127 lab=latch_qb}
C {lab_pin.sym} 1040 1330 0 1 {name=l128 lab=vss}
C {capa.sym} 1160 1300 0 0 {name=Cw9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1160 1270 0 1 {name=l129 lab=buffer_n}
C {lab_pin.sym} 1160 1330 0 1 {name=l130 lab=vss}

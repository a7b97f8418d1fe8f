v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -730 0 0 {name=p2 lab=vss}
C {ipin.sym} 660 -420 0 0 {name=p3 lab=r}
C {ipin.sym} 1940 -420 2 0 {name=p4 lab=s}
C {ipin.sym} -120 -580 0 0 {name=p5 lab=en}
C {ipin.sym} -120 -500 0 0 {name=p6 lab=bias_ok}
C {opin.sym} 1780 20 0 0 {name=p7 lab=q}
C {opin.sym} 1960 -80 0 0 {name=p8 lab=qn}
C {opin.sym} 600 -620 0 0 {name=p9 lab=rstb}
C {opin.sym} 1780 120 0 0 {name=p10 lab=clk}
C {opin.sym} 440 -620 0 0 {name=p11 lab=rst_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=Mpand_ok l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -500 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -500 0 0 {name=Mpand_en l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -400 0 0 {name=Mnand_en l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -300 0 0 {name=Mnand_ok l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -530 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
N 20 -470 20 -450 {}
N 20 -450 180 -450 {}
N 180 -470 180 -450 {}
N 180 -450 180 -430 {}
N 180 -450 280 -450 {}
N 280 -450 340 -450 {}
C {capa.sym} 280 -420 0 0 {name=Cw1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 280 -390 0 1 {name=l8 sig_type=std_logic lab=vss}
N 280 -450 280 -480 {}
C {lab_pin.sym} 280 -480 0 0 {name=l9 sig_type=std_logic lab=reset}
N 180 -370 180 -350 {}
N 180 -350 180 -330 {}
N 180 -350 240 -350 {}
C {capa.sym} 240 -320 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 240 -290 0 1 {name=l10 sig_type=std_logic lab=vss}
N -120 -580 120 -580 {}
N 120 -580 120 -500 {}
N 120 -500 140 -500 {}
N 120 -500 120 -400 {}
N 120 -400 140 -400 {}
N -120 -500 -60 -500 {}
N -60 -500 -20 -500 {}
N -60 -500 -60 -300 {}
N -60 -300 140 -300 {}
T {nand2, en at the output} -60 -240 0 0 0.2 0.2 {}
T {en low cuts the stack for any bias_ok} 100 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=Mprst l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -400 0 0 {name=Mnrst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -370 0 1 {name=l14 sig_type=std_logic lab=vss}
N 340 -500 340 -450 {}
N 340 -450 340 -400 {}
N 380 -470 380 -450 {}
N 380 -450 380 -430 {}
T {rst_n} 300 -330 0 0 0.2 0.2 {}
N 380 -450 440 -450 {}
N 440 -450 500 -450 {}
N 440 -450 440 -620 {}
N 440 -450 440 -420 {}
C {capa.sym} 440 -390 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 440 -360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -500 0 0 {name=Mprstb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=Mnrstb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -400 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -530 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -370 0 1 {name=l19 sig_type=std_logic lab=vss}
N 500 -500 500 -450 {}
N 500 -450 500 -400 {}
N 540 -470 540 -450 {}
N 540 -450 540 -430 {}
N 540 -450 600 -450 {}
N 600 -450 600 -620 {}
T {rstb driver, 15 fF} 480 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -620 0 0 {name=Mpa_rst l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -620 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -520 0 1 {name=Mpa_fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -520 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -420 0 0 {name=Mpa_in l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -420 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -650 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -620 0 0 {name=l24 sig_type=std_logic lab=reset}
N 1100 -590 1100 -570 {}
N 1100 -570 1100 -550 {}
N 1100 -570 1040 -570 {}
C {capa.sym} 1040 -540 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1040 -510 0 1 {name=l25 sig_type=std_logic lab=vss}
N 1100 -490 1100 -470 {}
N 1100 -470 1100 -450 {}
N 1100 -470 1160 -470 {}
C {capa.sym} 1160 -440 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1160 -410 0 1 {name=l26 sig_type=std_logic lab=vss}
T {nor3 of r, latch_qb and reset} 1120 -700 0 0 0.2 0.2 {}
T {long input, about 1.5 fF} 1000 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -270 0 0 {name=Mna_in l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -270 0 0 {name=Mna_rst l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -270 0 1 {name=Mna_fb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -270 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -240 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -240 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -240 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -270 0 0 {name=l33 sig_type=std_logic lab=reset}
N 940 -300 940 -330 {}
N 940 -330 1040 -330 {}
N 1040 -330 1100 -330 {}
N 1100 -330 1140 -330 {}
N 1140 -330 1140 -300 {}
N 1040 -300 1040 -330 {}
N 1100 -390 1100 -330 {}
T {long input, limits crowbar} 860 -200 0 0 0.2 0.2 {}
N 660 -420 760 -420 {}
N 760 -420 880 -420 {}
N 880 -420 1060 -420 {}
N 880 -420 880 -270 {}
N 880 -270 900 -270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -370 0 0 {name=Mrdown1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -370 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -270 0 0 {name=Mrdown2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -270 0 1 {name=l35 sig_type=std_logic lab=vss}
N 760 -420 760 -400 {}
N 760 -340 760 -320 {}
N 760 -320 760 -300 {}
N 760 -320 820 -320 {}
C {capa.sym} 820 -290 0 0 {name=Cw10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 820 -260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -240 0 1 {name=l37 sig_type=std_logic lab=vss}
N 720 -370 720 -320 {}
N 720 -320 720 -270 {}
C {lab_pin.sym} 720 -320 0 0 {name=l38 sig_type=std_logic lab=reset}
T {pull-downs of two 0.15/0.13 in series: their leak at ff and 70 C
subtracts from the comparator's weak output and acts as an offset,
and the stack cuts that share of the 70 C drift at ff_hot
from -0.74 % to +0.05 %} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -620 0 1 {name=Mpb_match l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -620 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -520 0 0 {name=Mpb_fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -520 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -420 0 1 {name=Mpb_in l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -420 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -650 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -620 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1500 -590 1500 -570 {}
N 1500 -570 1500 -550 {}
N 1500 -570 1560 -570 {}
C {capa.sym} 1560 -540 0 0 {name=Cw12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1560 -510 0 1 {name=l44 sig_type=std_logic lab=vss}
N 1500 -490 1500 -470 {}
N 1500 -470 1500 -450 {}
N 1500 -470 1440 -470 {}
C {capa.sym} 1440 -440 0 0 {name=Cw6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1440 -410 0 1 {name=l45 sig_type=std_logic lab=vss}
T {nor3 of s, latch_q and vss: the reset devices of the r gate
repeated with their gates on vss, so that both gates switch alike} 1400 -780 0 0 0.2 0.2 {}
T {long input, about 1.5 fF} 1440 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -270 0 0 {name=Mnb_fb l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -270 0 1 {name=Mnb_match l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -270 0 1 {name=Mnb_in l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -270 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -240 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -240 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -240 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -270 0 1 {name=l52 sig_type=std_logic lab=vss}
N 1460 -300 1460 -330 {}
N 1460 -330 1500 -330 {}
N 1500 -330 1560 -330 {}
N 1560 -330 1660 -330 {}
N 1660 -330 1660 -300 {}
N 1560 -300 1560 -330 {}
N 1500 -390 1500 -360 {}
N 1500 -360 1500 -330 {}
T {long input, limits crowbar} 1600 -200 0 0 0.2 0.2 {}
N 1940 -420 1840 -420 {}
N 1840 -420 1720 -420 {}
N 1720 -420 1540 -420 {}
N 1720 -420 1720 -270 {}
N 1720 -270 1700 -270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -370 0 1 {name=Msdown1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -370 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -270 0 1 {name=Msdown2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -270 0 0 {name=l54 sig_type=std_logic lab=vss}
N 1840 -420 1840 -400 {}
N 1840 -340 1840 -320 {}
N 1840 -320 1840 -300 {}
N 1840 -320 1780 -320 {}
C {capa.sym} 1780 -290 0 0 {name=Cw11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1780 -260 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -240 0 0 {name=l56 sig_type=std_logic lab=vss}
N 1880 -370 1880 -320 {}
N 1880 -320 1880 -270 {}
C {lab_pin.sym} 1880 -320 0 1 {name=l57 sig_type=std_logic lab=reset}
N 1140 -520 1200 -520 {}
N 1200 -520 1200 -360 {}
N 1200 -360 1200 -270 {}
N 1200 -270 1180 -270 {}
N 1500 -360 1260 -360 {}
N 1260 -360 1200 -360 {}
C {capa.sym} 1260 -390 2 0 {name=Cw8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1260 -420 0 1 {name=l58 sig_type=std_logic lab=vss}
N 1460 -520 1400 -520 {}
N 1400 -520 1400 -330 {}
N 1400 -330 1400 -270 {}
N 1400 -270 1420 -270 {}
N 1140 -330 1340 -330 {}
N 1340 -330 1400 -330 {}
C {capa.sym} 1340 -300 0 0 {name=Cw7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1340 -270 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -130 0 0 {name=Mpbuf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -130 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -30 0 0 {name=Mnbuf l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 -160 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 0 0 1 {name=l63 sig_type=std_logic lab=vss}
N 1400 -130 1400 -80 {}
N 1400 -80 1400 -30 {}
N 1440 -100 1440 -80 {}
N 1440 -80 1440 -60 {}
N 1400 -270 1400 -130 {}
T {first buffer stage} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -130 0 1 {name=Mpload l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -130 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -30 0 1 {name=Mnload l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -160 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l67 sig_type=std_logic lab=vss}
N 1200 -130 1200 -80 {}
N 1200 -80 1200 -30 {}
N 1160 -100 1160 -80 {}
N 1160 -80 1160 -60 {}
N 1200 -270 1200 -130 {}
N 1160 -80 1100 -80 {}
C {capa.sym} 1100 -50 0 0 {name=Cw13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1100 -20 0 1 {name=l68 sig_type=std_logic lab=vss}
T {load on latch_qb equal to the
first buffer stage on latch_q} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -130 0 0 {name=Mpq l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -130 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -30 0 0 {name=Mnq l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 -160 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 1 {name=l72 sig_type=std_logic lab=vss}
N 1620 -130 1620 -80 {}
N 1620 -80 1620 -30 {}
N 1660 -100 1660 -80 {}
N 1660 -80 1660 -60 {}
N 1440 -80 1560 -80 {}
N 1560 -80 1620 -80 {}
T {q driver, 30 fF} 1600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 120 0 0 {name=Mpclk l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 120 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 220 0 0 {name=Mnclk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 220 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 90 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 250 0 1 {name=l76 sig_type=std_logic lab=vss}
N 1620 120 1620 170 {}
N 1620 170 1620 220 {}
N 1660 150 1660 170 {}
N 1660 170 1660 190 {}
N 1560 -80 1560 170 {}
N 1560 170 1620 170 {}
N 1560 170 1560 200 {}
C {capa.sym} 1560 230 0 0 {name=Cw9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1560 260 0 1 {name=l77 sig_type=std_logic lab=vss}
N 1660 170 1780 170 {}
N 1780 170 1780 120 {}
T {clk driver} 1600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -130 0 0 {name=Mpqn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -30 0 0 {name=Mnqn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -160 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 0 1 {name=l81 sig_type=std_logic lab=vss}
N 1860 -130 1860 -80 {}
N 1860 -80 1860 -30 {}
N 1900 -100 1900 -80 {}
N 1900 -80 1900 -60 {}
N 1660 -80 1780 -80 {}
N 1780 -80 1860 -80 {}
N 1780 -80 1780 20 {}
N 1900 -80 1960 -80 {}
T {qn from the buffered q, never from latch_qb} 1820 50 0 0 0.2 0.2 {}
C {lab_wire.sym} 210 -350 0 0 {name=l82 sig_type=std_logic lab=nand_mid}
C {lab_wire.sym} 1070 -570 0 0 {name=l83 sig_type=std_logic lab=stack_a1}
C {lab_wire.sym} 1130 -470 0 0 {name=l84 sig_type=std_logic lab=stack_a2}
C {lab_wire.sym} 1280 -330 0 0 {name=l85 sig_type=std_logic lab=latch_q}
C {lab_wire.sym} 1460 -360 0 0 {name=l86 sig_type=std_logic lab=latch_qb}
C {lab_wire.sym} 790 -320 0 0 {name=l87 sig_type=std_logic lab=rdown_mid}
C {lab_wire.sym} 1810 -320 0 0 {name=l88 sig_type=std_logic lab=sdown_mid}
C {lab_wire.sym} 1530 -570 0 0 {name=l89 sig_type=std_logic lab=stack_b1}
C {lab_wire.sym} 1470 -470 0 0 {name=l90 sig_type=std_logic lab=stack_b2}
C {lab_wire.sym} 1500 -80 0 0 {name=l91 sig_type=std_logic lab=buffer_n}
C {lab_wire.sym} 1130 -80 0 0 {name=l92 sig_type=std_logic lab=load_n}

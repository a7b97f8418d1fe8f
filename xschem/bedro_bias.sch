v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -640 0 0 {name=p3 lab=en}
C {opin.sym} -700 -610 0 0 {name=p4 lab=vbp}
C {opin.sym} -700 -580 0 0 {name=p5 lab=vbn}
C {opin.sym} -700 -550 0 0 {name=p6 lab=bias_ok}
C {iopin.sym} -700 -520 0 0 {name=p7 lab=ibias1}
C {iopin.sym} -700 -490 0 0 {name=p8 lab=ibias2}
T {pmos halves: three 3u/10u in series, w/l 0.2 and the unit of the copies in bedro_mirror} -60 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MP1A0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1A1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MP1A2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -350 20 -330 {}
N -20 -380 -20 -300 {}
C {capa.sym} 70 -300 0 0 {name=Cw1 m=1 value=2f lvs_ignore=open}
N 20 -330 70 -330 {}
C {lab_pin.sym} 70 -270 0 1 {name=l1 sig_type=std_logic lab=vss}
N 20 -270 20 -250 {}
N -20 -300 -20 -220 {}
C {capa.sym} 70 -220 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
N 20 -250 70 -250 {}
C {lab_pin.sym} 70 -190 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -380 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -220 0 1 {name=l5 sig_type=std_logic lab=vdd}
N 20 -410 20 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -380 0 0 {name=MP1B0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MP1B1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -220 0 0 {name=MP1B2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -350 180 -330 {}
N 140 -380 140 -300 {}
C {capa.sym} 230 -300 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
N 180 -330 230 -330 {}
C {lab_pin.sym} 230 -270 0 1 {name=l6 sig_type=std_logic lab=vss}
N 180 -270 180 -250 {}
N 140 -300 140 -220 {}
C {capa.sym} 230 -220 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
N 180 -250 230 -250 {}
C {lab_pin.sym} 230 -190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -220 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 180 -410 180 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -380 0 0 {name=MP2A0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MP2A1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -220 0 0 {name=MP2A2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 340 -350 340 -330 {}
N 300 -380 300 -300 {}
C {capa.sym} 390 -300 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
N 340 -330 390 -330 {}
C {lab_pin.sym} 390 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
N 340 -270 340 -250 {}
N 300 -300 300 -220 {}
C {capa.sym} 390 -220 0 0 {name=Cw6 m=1 value=2f lvs_ignore=open}
N 340 -250 390 -250 {}
C {lab_pin.sym} 390 -190 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -380 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -220 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 340 -410 340 -440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -380 0 0 {name=MP2B0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MP2B1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -220 0 0 {name=MP2B2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 500 -350 500 -330 {}
N 460 -380 460 -300 {}
C {capa.sym} 550 -300 0 0 {name=Cw7 m=1 value=2f lvs_ignore=open}
N 500 -330 550 -330 {}
C {lab_pin.sym} 550 -270 0 1 {name=l16 sig_type=std_logic lab=vss}
N 500 -270 500 -250 {}
N 460 -300 460 -220 {}
C {capa.sym} 550 -220 0 0 {name=Cw8 m=1 value=2f lvs_ignore=open}
N 500 -250 550 -250 {}
C {lab_pin.sym} 550 -190 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -380 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -220 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 500 -410 500 -440 {}
N 20 -440 180 -440 {}
N 180 -440 340 -440 {}
N 340 -440 500 -440 {}
C {lab_pin.sym} 20 -440 0 0 {name=l21 sig_type=std_logic lab=vdd}
N -20 -220 -20 -150 {}
N 20 -190 20 -150 {}
N 140 -220 140 -150 {}
N 180 -190 180 -150 {}
N 300 -220 300 -150 {}
N 460 -220 460 -150 {}
T {nmos unit 4u/4u in weak inversion at 50 nA, K = 8 from 16 against 2 units} 300 100 0 0 0.2 0.2 {}
T {drawn as a 3 x 6 array with M1A and M1B at its centre, in a ring of dummies} 300 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1A l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 -30 380 -100 {}
N 340 0 340 -100 {}
C {lab_pin.sym} 380 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -30 540 -100 {}
N 500 0 500 -100 {}
C {lab_pin.sym} 540 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l25 sig_type=std_logic lab=vss}
N 340 -190 340 -100 {}
N 500 -190 500 -100 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2A l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 -30 720 -150 {}
N 680 0 680 -100 {}
N 720 30 720 60 {}
C {lab_pin.sym} 720 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -30 820 -150 {}
N 780 0 780 -100 {}
N 820 30 820 60 {}
C {lab_pin.sym} 820 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2C l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -30 920 -150 {}
N 880 0 880 -100 {}
N 920 30 920 60 {}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2D l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -30 1020 -150 {}
N 980 0 980 -100 {}
N 1020 30 1020 60 {}
C {lab_pin.sym} 1020 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2E l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -30 1120 -150 {}
N 1080 0 1080 -100 {}
N 1120 30 1120 60 {}
C {lab_pin.sym} 1120 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2F l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 -30 1220 -150 {}
N 1180 0 1180 -100 {}
N 1220 30 1220 60 {}
C {lab_pin.sym} 1220 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M2G l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 -30 1320 -150 {}
N 1280 0 1280 -100 {}
N 1320 30 1320 60 {}
C {lab_pin.sym} 1320 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M2H l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 -30 1420 -150 {}
N 1380 0 1380 -100 {}
N 1420 30 1420 60 {}
C {lab_pin.sym} 1420 0 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2I l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -30 1520 -150 {}
N 1480 0 1480 -100 {}
N 1520 30 1520 60 {}
C {lab_pin.sym} 1520 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2J l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -30 1620 -150 {}
N 1580 0 1580 -100 {}
N 1620 30 1620 60 {}
C {lab_pin.sym} 1620 0 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M2K l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 -30 1720 -150 {}
N 1680 0 1680 -100 {}
N 1720 30 1720 60 {}
C {lab_pin.sym} 1720 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M2L l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 -30 1820 -150 {}
N 1780 0 1780 -100 {}
N 1820 30 1820 60 {}
C {lab_pin.sym} 1820 0 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M2M l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 -30 1920 -150 {}
N 1880 0 1880 -100 {}
N 1920 30 1920 60 {}
C {lab_pin.sym} 1920 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2N l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -30 2020 -150 {}
N 1980 0 1980 -100 {}
N 2020 30 2020 60 {}
C {lab_pin.sym} 2020 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M2O l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2120 -30 2120 -150 {}
N 2080 0 2080 -100 {}
N 2120 30 2120 60 {}
C {lab_pin.sym} 2120 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M2P l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2220 -30 2220 -150 {}
N 2180 0 2180 -100 {}
N 2220 30 2220 60 {}
C {lab_pin.sym} 2220 0 0 1 {name=l41 sig_type=std_logic lab=vss}
N -20 -150 20 -150 {}
N 20 -150 140 -150 {}
N 140 -150 180 -150 {}
N 180 -150 300 -150 {}
N 300 -150 460 -150 {}
N 460 -150 720 -150 {}
N 720 -150 820 -150 {}
N 820 -150 920 -150 {}
N 920 -150 1020 -150 {}
N 1020 -150 1120 -150 {}
N 1120 -150 1220 -150 {}
N 1220 -150 1320 -150 {}
N 1320 -150 1420 -150 {}
N 1420 -150 1520 -150 {}
N 1520 -150 1620 -150 {}
N 1620 -150 1720 -150 {}
N 1720 -150 1820 -150 {}
N 1820 -150 1920 -150 {}
N 1920 -150 2020 -150 {}
N 2020 -150 2120 -150 {}
N 2120 -150 2220 -150 {}
C {lab_pin.sym} -20 -150 0 0 {name=l42 sig_type=std_logic lab=vbp}
N 340 -100 380 -100 {}
N 380 -100 500 -100 {}
N 500 -100 540 -100 {}
N 540 -100 680 -100 {}
N 680 -100 780 -100 {}
N 780 -100 880 -100 {}
N 880 -100 980 -100 {}
N 980 -100 1080 -100 {}
N 1080 -100 1180 -100 {}
N 1180 -100 1280 -100 {}
N 1280 -100 1380 -100 {}
N 1380 -100 1480 -100 {}
N 1480 -100 1580 -100 {}
N 1580 -100 1680 -100 {}
N 1680 -100 1780 -100 {}
N 1780 -100 1880 -100 {}
N 1880 -100 1980 -100 {}
N 1980 -100 2080 -100 {}
N 2080 -100 2180 -100 {}
C {lab_pin.sym} 2180 -100 0 1 {name=l43 sig_type=std_logic lab=vbn}
T {r1: four pieces of 0.5u rppd folded into eight legs of 43.11u (b = 7), each 350u} 2480 -60 0 0 0.2 0.2 {}
T {long as before, about 720k in all: M2 at high vds gives 72 mV across r1 rather than ut ln 8} 2480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 120 0 0 {name=R1A w=0.5e-6 l=43.11u model=rppd body=vss spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=R1B w=0.5e-6 l=43.11u model=rppd body=vss spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} 2400 280 0 0 {name=R1C w=0.5e-6 l=43.11u model=rppd body=vss spiceprefix=X b=7 m=1}
C {sg13g2_pr/rppd.sym} 2400 360 0 0 {name=R1D w=0.5e-6 l=43.11u model=rppd body=vss spiceprefix=X b=7 m=1}
N 2220 60 2400 60 {}
N 2400 60 2400 90 {}
N 720 60 820 60 {}
N 820 60 920 60 {}
N 920 60 1020 60 {}
N 1020 60 1120 60 {}
N 1120 60 1220 60 {}
N 1220 60 1320 60 {}
N 1320 60 1420 60 {}
N 1420 60 1520 60 {}
N 1520 60 1620 60 {}
N 1620 60 1720 60 {}
N 1720 60 1820 60 {}
N 1820 60 1920 60 {}
N 1920 60 2020 60 {}
N 2020 60 2120 60 {}
N 2120 60 2220 60 {}
C {lab_pin.sym} 720 60 0 0 {name=l44 sig_type=std_logic lab=r1_top}
C {capa.sym} 2450 90 0 0 {name=Cw9 m=1 value=2f lvs_ignore=open}
N 2400 60 2450 60 {}
C {lab_pin.sym} 2450 120 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2400 150 2400 170 {}
C {capa.sym} 2450 200 0 0 {name=Cw10 m=1 value=2f lvs_ignore=open}
N 2400 170 2450 170 {}
C {lab_pin.sym} 2450 230 0 1 {name=l46 sig_type=std_logic lab=vss}
N 2400 230 2400 250 {}
C {capa.sym} 2450 280 0 0 {name=Cw11 m=1 value=2f lvs_ignore=open}
N 2400 250 2450 250 {}
C {lab_pin.sym} 2450 310 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2400 310 2400 330 {}
C {capa.sym} 2450 360 0 0 {name=Cw12 m=1 value=2f lvs_ignore=open}
N 2400 330 2450 330 {}
C {lab_pin.sym} 2450 390 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 460 0 0 {name=MRS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 390 2400 430 {}
C {capa.sym} 2450 460 0 0 {name=Cw13 m=1 value=2f lvs_ignore=open}
N 2400 430 2450 430 {}
C {lab_pin.sym} 2450 490 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 460 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 2400 490 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 460 0 1 {name=l52 sig_type=std_logic lab=vss}
T {cuts the leakage of the 16 M2 units while disabled, 3.5k on} 2480 440 0 0 0.2 0.2 {}
T {dummy halves closing the row} -400 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -380 0 0 {name=MPD10 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -300 0 0 {name=MPD11 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -220 0 0 {name=MPD12 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -340 -410 -340 -380 {}
N -340 -380 -340 -350 {}
N -380 -380 -380 -350 {}
N -380 -350 -340 -350 {}
N -340 -330 -340 -300 {}
N -340 -300 -340 -270 {}
N -380 -300 -380 -270 {}
N -380 -270 -340 -270 {}
N -340 -250 -340 -220 {}
N -340 -220 -340 -190 {}
N -380 -220 -380 -190 {}
N -380 -190 -340 -190 {}
N -340 -350 -340 -330 {}
N -340 -270 -340 -250 {}
C {lab_pin.sym} -340 -410 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -380 0 0 {name=MPD20 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPD21 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -220 0 0 {name=MPD22 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -180 -410 -180 -380 {}
N -180 -380 -180 -350 {}
N -220 -380 -220 -350 {}
N -220 -350 -180 -350 {}
N -180 -330 -180 -300 {}
N -180 -300 -180 -270 {}
N -220 -300 -220 -270 {}
N -220 -270 -180 -270 {}
N -180 -250 -180 -220 {}
N -180 -220 -180 -190 {}
N -220 -220 -220 -190 {}
N -220 -190 -180 -190 {}
N -180 -350 -180 -330 {}
N -180 -270 -180 -250 {}
C {lab_pin.sym} -180 -410 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {dummy ring of the pair, every terminal on vss} 700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MND0 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 290 720 320 {}
N 720 320 720 350 {}
N 680 320 680 350 {}
N 680 350 720 350 {}
C {lab_pin.sym} 720 350 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MND1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 290 820 320 {}
N 820 320 820 350 {}
N 780 320 780 350 {}
N 780 350 820 350 {}
C {lab_pin.sym} 820 350 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MND2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 290 920 320 {}
N 920 320 920 350 {}
N 880 320 880 350 {}
N 880 350 920 350 {}
C {lab_pin.sym} 920 350 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MND3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 290 1020 320 {}
N 1020 320 1020 350 {}
N 980 320 980 350 {}
N 980 350 1020 350 {}
C {lab_pin.sym} 1020 350 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=MND4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 290 1120 320 {}
N 1120 320 1120 350 {}
N 1080 320 1080 350 {}
N 1080 350 1120 350 {}
C {lab_pin.sym} 1120 350 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=MND5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 290 1220 320 {}
N 1220 320 1220 350 {}
N 1180 320 1180 350 {}
N 1180 350 1220 350 {}
C {lab_pin.sym} 1220 350 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=MND6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 290 1320 320 {}
N 1320 320 1320 350 {}
N 1280 320 1280 350 {}
N 1280 350 1320 350 {}
C {lab_pin.sym} 1320 350 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MND7 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 290 1420 320 {}
N 1420 320 1420 350 {}
N 1380 320 1380 350 {}
N 1380 350 1420 350 {}
C {lab_pin.sym} 1420 350 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MND8 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 290 1520 320 {}
N 1520 320 1520 350 {}
N 1480 320 1480 350 {}
N 1480 350 1520 350 {}
C {lab_pin.sym} 1520 350 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MND9 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 290 1620 320 {}
N 1620 320 1620 350 {}
N 1580 320 1580 350 {}
N 1580 350 1620 350 {}
C {lab_pin.sym} 1620 350 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=MND10 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 290 1720 320 {}
N 1720 320 1720 350 {}
N 1680 320 1680 350 {}
N 1680 350 1720 350 {}
C {lab_pin.sym} 1720 350 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=MND11 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 410 720 440 {}
N 720 440 720 470 {}
N 680 440 680 470 {}
N 680 470 720 470 {}
C {lab_pin.sym} 720 470 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MND12 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 410 820 440 {}
N 820 440 820 470 {}
N 780 440 780 470 {}
N 780 470 820 470 {}
C {lab_pin.sym} 820 470 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MND13 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 410 920 440 {}
N 920 440 920 470 {}
N 880 440 880 470 {}
N 880 470 920 470 {}
C {lab_pin.sym} 920 470 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=MND14 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 410 1020 440 {}
N 1020 440 1020 470 {}
N 980 440 980 470 {}
N 980 470 1020 470 {}
C {lab_pin.sym} 1020 470 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 440 0 0 {name=MND15 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 410 1120 440 {}
N 1120 440 1120 470 {}
N 1080 440 1080 470 {}
N 1080 470 1120 470 {}
C {lab_pin.sym} 1120 470 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MND16 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 410 1220 440 {}
N 1220 440 1220 470 {}
N 1180 440 1180 470 {}
N 1180 470 1220 470 {}
C {lab_pin.sym} 1220 470 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MND17 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 410 1320 440 {}
N 1320 440 1320 470 {}
N 1280 440 1280 470 {}
N 1280 470 1320 470 {}
C {lab_pin.sym} 1320 470 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 440 0 0 {name=MND18 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 410 1420 440 {}
N 1420 440 1420 470 {}
N 1380 440 1380 470 {}
N 1380 470 1420 470 {}
C {lab_pin.sym} 1420 470 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MND19 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 410 1520 440 {}
N 1520 440 1520 470 {}
N 1480 440 1480 470 {}
N 1480 470 1520 470 {}
C {lab_pin.sym} 1520 470 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 440 0 0 {name=MND20 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 410 1620 440 {}
N 1620 440 1620 470 {}
N 1580 440 1580 470 {}
N 1580 470 1620 470 {}
C {lab_pin.sym} 1620 470 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 440 0 0 {name=MND21 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 410 1720 440 {}
N 1720 440 1720 470 {}
N 1680 440 1680 470 {}
N 1680 470 1720 470 {}
C {lab_pin.sym} 1720 470 0 1 {name=l76 sig_type=std_logic lab=vss}
T {dummy pieces beside r1, folded once} 2580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 120 0 0 {name=R1D0 w=0.5e-6 l=43.11u model=rppd body=vss spiceprefix=X b=1 m=1}
N 2600 90 2640 90 {}
N 2640 90 2640 150 {}
N 2640 150 2600 150 {}
C {lab_pin.sym} 2600 150 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2700 120 0 0 {name=R1D1 w=0.5e-6 l=43.11u model=rppd body=vss spiceprefix=X b=1 m=1}
N 2700 90 2740 90 {}
N 2740 90 2740 150 {}
N 2740 150 2700 150 {}
C {lab_pin.sym} 2700 150 0 1 {name=l78 sig_type=std_logic lab=vss}
T {MST injects into vbn until the 1/16 copy MSC has charged CS to vdd, then draws only leakage} -80 600 0 0 0.2 0.2 {}
T {CS holds start_gate low through the ramp, en low discharges it for the next start} -80 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MSE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MST l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l81 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 800 0 1 {name=l82 sig_type=std_logic lab=vdd}
N 20 730 20 770 {}
C {capa.sym} 70 800 0 0 {name=Cw14 m=1 value=2f lvs_ignore=open}
N 20 770 70 770 {}
C {lab_pin.sym} 70 830 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 830 0 1 {name=l84 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MSC0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=MSC1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=MSC2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MSC3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 730 220 750 {}
N 180 700 180 780 {}
C {capa.sym} 270 780 0 0 {name=Cw15 m=1 value=2f lvs_ignore=open}
N 220 750 270 750 {}
C {lab_pin.sym} 270 810 0 1 {name=l85 sig_type=std_logic lab=vss}
N 220 810 220 830 {}
N 180 780 180 860 {}
C {capa.sym} 270 860 0 0 {name=Cw16 m=1 value=2f lvs_ignore=open}
N 220 830 270 830 {}
C {lab_pin.sym} 270 890 0 1 {name=l86 sig_type=std_logic lab=vss}
N 220 890 220 910 {}
N 180 860 180 940 {}
C {capa.sym} 270 940 0 0 {name=Cw17 m=1 value=2f lvs_ignore=open}
N 220 910 270 910 {}
C {lab_pin.sym} 270 970 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 780 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 860 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 940 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 670 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 700 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1060 0 0 {name=MSR l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1060 0 0 {name=l94 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 380 1090 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1060 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1060 0 0 {name=CS model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1090 0 1 {name=l97 sig_type=std_logic lab=vss}
N -20 800 -60 800 {}
N -60 800 -60 1010 {}
N -60 1010 220 1010 {}
N 220 1010 380 1010 {}
N 380 1010 480 1010 {}
N 480 1010 560 1010 {}
N 560 1010 640 1010 {}
N 220 970 220 1010 {}
N 380 1030 380 1010 {}
N 480 1030 480 1010 {}
C {capa.sym} 560 1040 0 0 {name=Cw18 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 560 1070 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1010 0 1 {name=l99 sig_type=std_logic lab=start_gate}
T {reset device small for gate leakage while disabled} 420 1120 0 0 0.2 0.2 {}
T {pair 3:1 with gates on r1_top and vss tips over at n ut ln 3, about half the voltage across r1} -80 1100 0 0 0.2 0.2 {}
T {tail (1/27) and pull-up (1/16) are small copies of I, stacks stay saturated at ff and 70 C} -80 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MDT0 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MDT1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=MDT2 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MDT3 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1230 20 1250 {}
N -20 1200 -20 1280 {}
C {capa.sym} 70 1280 0 0 {name=Cw19 m=1 value=2f lvs_ignore=open}
N 20 1250 70 1250 {}
C {lab_pin.sym} 70 1310 0 1 {name=l100 sig_type=std_logic lab=vss}
N 20 1310 20 1330 {}
N -20 1280 -20 1360 {}
C {capa.sym} 70 1360 0 0 {name=Cw20 m=1 value=2f lvs_ignore=open}
N 20 1330 70 1330 {}
C {lab_pin.sym} 70 1390 0 1 {name=l101 sig_type=std_logic lab=vss}
N 20 1390 20 1410 {}
N -20 1360 -20 1440 {}
C {capa.sym} 70 1440 0 0 {name=Cw21 m=1 value=2f lvs_ignore=open}
N 20 1410 70 1410 {}
C {lab_pin.sym} 70 1470 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1360 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1170 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l108 sig_type=std_logic lab=vbp}
N 20 1470 20 1510 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1560 0 0 {name=MDB l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1560 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1560 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=MDAA l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1560 0 0 {name=MDAB l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1560 0 0 {name=MDAC l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1560 0 0 {name=l111 sig_type=std_logic lab=r1_top}
C {lab_pin.sym} 340 1560 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1560 0 0 {name=l113 sig_type=std_logic lab=r1_top}
C {lab_pin.sym} 460 1560 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1560 0 0 {name=l115 sig_type=std_logic lab=r1_top}
C {lab_pin.sym} 580 1560 0 1 {name=l116 sig_type=std_logic lab=vdd}
N 180 1530 180 1510 {}
N 340 1530 340 1510 {}
N 460 1530 460 1510 {}
N 580 1530 580 1510 {}
N 20 1510 180 1510 {}
N 180 1510 340 1510 {}
N 340 1510 460 1510 {}
N 460 1510 580 1510 {}
N 580 1510 640 1510 {}
C {capa.sym} 640 1540 0 0 {name=Cw22 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 640 1570 0 1 {name=l117 sig_type=std_logic lab=vss}
N 340 1590 340 1650 {}
N 460 1590 460 1650 {}
N 580 1590 580 1650 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1720 0 0 {name=MDM3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1800 0 0 {name=MDM2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1880 0 0 {name=MDM1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1960 0 0 {name=MDM0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 1750 580 1770 {}
N 540 1720 540 1800 {}
C {capa.sym} 630 1800 0 0 {name=Cw23 m=1 value=2f lvs_ignore=open}
N 580 1770 630 1770 {}
C {lab_pin.sym} 630 1830 0 1 {name=l118 sig_type=std_logic lab=vss}
N 580 1830 580 1850 {}
N 540 1800 540 1880 {}
C {capa.sym} 630 1880 0 0 {name=Cw24 m=1 value=2f lvs_ignore=open}
N 580 1850 630 1850 {}
C {lab_pin.sym} 630 1910 0 1 {name=l119 sig_type=std_logic lab=vss}
N 580 1910 580 1930 {}
N 540 1880 540 1960 {}
C {capa.sym} 630 1960 0 0 {name=Cw25 m=1 value=2f lvs_ignore=open}
N 580 1930 630 1930 {}
C {lab_pin.sym} 630 1990 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1720 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1800 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1880 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1960 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1720 0 0 {name=MDD3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1800 0 0 {name=MDD2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1880 0 0 {name=MDD1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1960 0 0 {name=MDD0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 1750 180 1770 {}
N 140 1720 140 1800 {}
C {capa.sym} 230 1800 0 0 {name=Cw26 m=1 value=2f lvs_ignore=open}
N 180 1770 230 1770 {}
C {lab_pin.sym} 230 1830 0 1 {name=l125 sig_type=std_logic lab=vss}
N 180 1830 180 1850 {}
N 140 1800 140 1880 {}
C {capa.sym} 230 1880 0 0 {name=Cw27 m=1 value=2f lvs_ignore=open}
N 180 1850 230 1850 {}
C {lab_pin.sym} 230 1910 0 1 {name=l126 sig_type=std_logic lab=vss}
N 180 1910 180 1930 {}
N 140 1880 140 1960 {}
C {capa.sym} 230 1960 0 0 {name=Cw28 m=1 value=2f lvs_ignore=open}
N 180 1930 230 1930 {}
C {lab_pin.sym} 230 1990 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1720 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1800 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1880 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1960 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1990 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1990 0 1 {name=l133 sig_type=std_logic lab=vss}
N 180 1590 180 1640 {}
N 180 1640 180 1690 {}
N 140 1720 140 1640 {}
N 100 1640 140 1640 {}
N 140 1640 180 1640 {}
N 180 1640 540 1640 {}
N 540 1640 540 1720 {}
C {capa.sym} 100 1670 0 0 {name=Cw29 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 1700 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1720 0 0 {name=MDG1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MDG0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1750 820 1770 {}
N 780 1720 780 1800 {}
C {capa.sym} 870 1800 0 0 {name=Cw30 m=1 value=2f lvs_ignore=open}
N 820 1770 870 1770 {}
C {lab_pin.sym} 870 1830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1720 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1830 0 1 {name=l138 sig_type=std_logic lab=vss}
N 340 1650 460 1650 {}
N 460 1650 580 1650 {}
N 580 1650 700 1650 {}
N 700 1650 780 1650 {}
N 780 1650 780 1720 {}
N 580 1650 580 1690 {}
C {capa.sym} 700 1680 0 0 {name=Cw31 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 1710 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MDP0 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1280 0 0 {name=MDP1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1360 0 0 {name=MDP2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1440 0 0 {name=MDP3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 1230 820 1250 {}
N 780 1200 780 1280 {}
C {capa.sym} 870 1280 0 0 {name=Cw32 m=1 value=2f lvs_ignore=open}
N 820 1250 870 1250 {}
C {lab_pin.sym} 870 1310 0 1 {name=l140 sig_type=std_logic lab=vss}
N 820 1310 820 1330 {}
N 780 1280 780 1360 {}
C {capa.sym} 870 1360 0 0 {name=Cw33 m=1 value=2f lvs_ignore=open}
N 820 1330 870 1330 {}
C {lab_pin.sym} 870 1390 0 1 {name=l141 sig_type=std_logic lab=vss}
N 820 1390 820 1410 {}
N 780 1360 780 1440 {}
C {capa.sym} 870 1440 0 0 {name=Cw34 m=1 value=2f lvs_ignore=open}
N 820 1410 870 1410 {}
C {lab_pin.sym} 870 1470 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1280 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1360 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1440 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1170 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l148 sig_type=std_logic lab=vbp}
N 820 1470 820 1600 {}
N 820 1600 820 1690 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1640 0 0 {name=MDR l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1640 0 0 {name=l149 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 980 1670 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1640 0 1 {name=l151 sig_type=std_logic lab=vss}
N 820 1600 900 1600 {}
N 900 1600 980 1600 {}
N 980 1600 1100 1600 {}
N 980 1600 980 1610 {}
C {capa.sym} 900 1630 0 0 {name=Cw35 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 1660 0 1 {name=l152 sig_type=std_logic lab=vss}
T {reset devices small for gate leakage while disabled} 940 1720 0 0 0.2 0.2 {}
T {long nand inputs limit crowbar on slow edges, start_gate keeps bias_ok low until start-up ends} 1160 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MIP1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1300 0 0 {name=MIP3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1440 0 0 {name=MIN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1520 0 0 {name=MIN3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1300 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1270 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1300 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1440 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1520 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1550 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1300 0 0 {name=l160 sig_type=std_logic lab=start_gate}
C {lab_pin.sym} 1340 1520 0 0 {name=l161 sig_type=std_logic lab=start_gate}
N 1100 1600 1100 1440 {}
N 1100 1440 1100 1300 {}
N 1100 1300 1180 1300 {}
N 1100 1440 1340 1440 {}
N 1220 1330 1220 1370 {}
N 1380 1330 1380 1370 {}
N 1380 1370 1380 1410 {}
N 1380 1470 1380 1490 {}
C {capa.sym} 1430 1520 0 0 {name=Cw36 m=1 value=2f lvs_ignore=open}
N 1380 1490 1430 1490 {}
C {lab_pin.sym} 1430 1550 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1300 0 0 {name=MIP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MIN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1300 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1470 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1440 0 1 {name=l166 sig_type=std_logic lab=vss}
N 1220 1370 1380 1370 {}
N 1380 1370 1460 1370 {}
N 1460 1370 1500 1370 {}
N 1500 1370 1500 1300 {}
N 1500 1300 1540 1300 {}
N 1500 1370 1500 1440 {}
N 1500 1440 1540 1440 {}
C {capa.sym} 1460 1400 0 0 {name=Cw37 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1460 1430 0 1 {name=l167 sig_type=std_logic lab=vss}
N 1580 1330 1580 1370 {}
N 1580 1370 1580 1410 {}
N 1580 1370 1640 1370 {}
C {lab_pin.sym} 1640 1370 0 1 {name=l168 sig_type=std_logic lab=bias_ok}
T {enable switches at minimum area, off at vgs = 0 while running} 1160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MEP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MEN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 700 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 870 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 840 0 1 {name=l172 sig_type=std_logic lab=vss}
N 1180 700 1140 700 {}
N 1140 700 1140 770 {}
N 1140 770 1140 840 {}
N 1140 840 1180 840 {}
N 1100 770 1140 770 {}
C {lab_pin.sym} 1100 770 0 0 {name=l173 sig_type=std_logic lab=en}
N 1220 730 1220 770 {}
N 1220 770 1220 810 {}
N 1220 770 1300 770 {}
C {capa.sym} 1300 800 0 0 {name=Cw38 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 830 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 770 0 1 {name=l175 sig_type=std_logic lab=en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MXP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=MXN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 700 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 700 0 0 {name=l178 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 730 0 1 {name=l179 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 870 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 840 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 840 0 0 {name=l182 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1520 810 0 1 {name=l183 sig_type=std_logic lab=vbn}
T {tail references pulled to vdd while disabled, so that the sinks' leakage is not copied} 1660 600 0 0 0.2 0.2 {}
T {into the comparator tails} 1660 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MPU1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 700 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 700 0 0 {name=l186 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 730 0 1 {name=l187 sig_type=std_logic lab=ibias1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 700 0 0 {name=MPU2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 670 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 700 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 700 0 0 {name=l190 sig_type=std_logic lab=en}
C {lab_pin.sym} 1880 730 0 1 {name=l191 sig_type=std_logic lab=ibias2}
T {estimated wire of 2 fF on every internal net, left out of the lvs netlist and replaced by extraction} -80 2080 0 0 0.2 0.2 {}
T {in the drawn view} -80 2110 0 0 0.2 0.2 {}

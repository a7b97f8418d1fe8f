v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -540 180 0 0 {name=p3 lab=ichg}
C {iopin.sym} -160 -100 0 0 {name=p4 lab=vth}
C {iopin.sym} -200 300 0 0 {name=p5 lab=vc1}
C {iopin.sym} -200 700 0 0 {name=p6 lab=vc2}
C {ipin.sym} -480 730 0 0 {name=p7 lab=q}
C {ipin.sym} -480 330 0 0 {name=p8 lab=qn}
C {ipin.sym} -320 870 0 0 {name=p9 lab=rstb}
C {ipin.sym} -900 -610 0 0 {name=p10 lab=trim0}
C {ipin.sym} -900 -580 0 0 {name=p11 lab=trim1}
C {ipin.sym} -900 -550 0 0 {name=p12 lab=trim2}
C {ipin.sym} -900 -520 0 0 {name=p13 lab=trim3}
C {ipin.sym} -900 -490 0 0 {name=p14 lab=trim4}
T {vdd is not used here} -880 -710 0 0 0.2 0.2 {}
T {r2: 55 straight pieces of 0.5u x 106.665u rppd in a row, joined in metal at alternate ends, 2.987 Mohm like the six 980u strips before,} 0 -240 0 0 0.2 0.2 {}
T {since each extra pair of heads adds 140 ohm. vth = ithr * r2 near 0.3 V} 0 -215 0 0 0.2 0.2 {}
T {2 pf on vth against kt/c and the copy noise} -260 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 0 {name=CVTH model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N -120 -30 -120 -100 {}
N -160 -100 -120 -100 {}
N -120 -100 0 -100 {}
N 0 -100 0 -30 {}
C {lab_pin.sym} -120 30 0 1 {name=l1 sig_type=std_logic lab=vss}
T {dummy pieces closing the row, on vss} -80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 0 0 0 {name=RDA w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2_1 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 40 0 0 0 {name=R2_2 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 80 0 0 0 {name=R2_3 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=R2_4 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R2_5 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2_6 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2_7 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=R2_8 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R2_9 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R2_10 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2_11 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R2_12 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R2_13 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R2_14 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R2_15 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2_16 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R2_17 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=R2_18 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R2_19 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=R2_20 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2_21 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R2_22 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R2_23 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=R2_24 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2_25 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2_26 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R2_27 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R2_28 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R2_29 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1160 0 0 0 {name=R2_30 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2_31 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=R2_32 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=R2_33 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=R2_34 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=R2_35 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2_36 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R2_37 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=R2_38 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=R2_39 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R2_40 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2_41 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1640 0 0 0 {name=R2_42 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R2_43 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1720 0 0 0 {name=R2_44 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=R2_45 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R2_46 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1840 0 0 0 {name=R2_47 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 0 0 0 {name=R2_48 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R2_49 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1960 0 0 0 {name=R2_50 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2_51 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2040 0 0 0 {name=R2_52 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R2_53 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2120 0 0 0 {name=R2_54 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=R2_55 w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 30 20 30 {}
N 20 30 40 30 {}
N 20 30 20 40 {}
C {capa.sym} 20 70 0 0 {name=Cw1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=vss}
N 40 -30 60 -30 {}
N 60 -30 80 -30 {}
N 60 -30 60 -40 {}
C {capa.sym} 60 -70 2 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 60 -100 0 1 {name=l5 sig_type=std_logic lab=vss}
N 80 30 100 30 {}
N 100 30 120 30 {}
N 100 30 100 40 {}
C {capa.sym} 100 70 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 100 0 1 {name=l6 sig_type=std_logic lab=vss}
N 120 -30 140 -30 {}
N 140 -30 160 -30 {}
N 140 -30 140 -40 {}
C {capa.sym} 140 -70 2 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 140 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
N 160 30 180 30 {}
N 180 30 200 30 {}
N 180 30 180 40 {}
C {capa.sym} 180 70 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 180 100 0 1 {name=l8 sig_type=std_logic lab=vss}
N 200 -30 220 -30 {}
N 220 -30 240 -30 {}
N 220 -30 220 -40 {}
C {capa.sym} 220 -70 2 0 {name=Cw6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 220 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
N 240 30 260 30 {}
N 260 30 280 30 {}
N 260 30 260 40 {}
C {capa.sym} 260 70 0 0 {name=Cw7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 260 100 0 1 {name=l10 sig_type=std_logic lab=vss}
N 280 -30 300 -30 {}
N 300 -30 320 -30 {}
N 300 -30 300 -40 {}
C {capa.sym} 300 -70 2 0 {name=Cw8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
N 320 30 340 30 {}
N 340 30 360 30 {}
N 340 30 340 40 {}
C {capa.sym} 340 70 0 0 {name=Cw9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 340 100 0 1 {name=l12 sig_type=std_logic lab=vss}
N 360 -30 380 -30 {}
N 380 -30 400 -30 {}
N 380 -30 380 -40 {}
C {capa.sym} 380 -70 2 0 {name=Cw10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 380 -100 0 1 {name=l13 sig_type=std_logic lab=vss}
N 400 30 420 30 {}
N 420 30 440 30 {}
N 420 30 420 40 {}
C {capa.sym} 420 70 0 0 {name=Cw11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 420 100 0 1 {name=l14 sig_type=std_logic lab=vss}
N 440 -30 460 -30 {}
N 460 -30 480 -30 {}
N 460 -30 460 -40 {}
C {capa.sym} 460 -70 2 0 {name=Cw12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 460 -100 0 1 {name=l15 sig_type=std_logic lab=vss}
N 480 30 500 30 {}
N 500 30 520 30 {}
N 500 30 500 40 {}
C {capa.sym} 500 70 0 0 {name=Cw13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 100 0 1 {name=l16 sig_type=std_logic lab=vss}
N 520 -30 540 -30 {}
N 540 -30 560 -30 {}
N 540 -30 540 -40 {}
C {capa.sym} 540 -70 2 0 {name=Cw14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 540 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
N 560 30 580 30 {}
N 580 30 600 30 {}
N 580 30 580 40 {}
C {capa.sym} 580 70 0 0 {name=Cw15 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 580 100 0 1 {name=l18 sig_type=std_logic lab=vss}
N 600 -30 620 -30 {}
N 620 -30 640 -30 {}
N 620 -30 620 -40 {}
C {capa.sym} 620 -70 2 0 {name=Cw16 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 620 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
N 640 30 660 30 {}
N 660 30 680 30 {}
N 660 30 660 40 {}
C {capa.sym} 660 70 0 0 {name=Cw17 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 660 100 0 1 {name=l20 sig_type=std_logic lab=vss}
N 680 -30 700 -30 {}
N 700 -30 720 -30 {}
N 700 -30 700 -40 {}
C {capa.sym} 700 -70 2 0 {name=Cw18 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 -100 0 1 {name=l21 sig_type=std_logic lab=vss}
N 720 30 740 30 {}
N 740 30 760 30 {}
N 740 30 740 40 {}
C {capa.sym} 740 70 0 0 {name=Cw19 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 740 100 0 1 {name=l22 sig_type=std_logic lab=vss}
N 760 -30 780 -30 {}
N 780 -30 800 -30 {}
N 780 -30 780 -40 {}
C {capa.sym} 780 -70 2 0 {name=Cw20 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 780 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
N 800 30 820 30 {}
N 820 30 840 30 {}
N 820 30 820 40 {}
C {capa.sym} 820 70 0 0 {name=Cw21 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 820 100 0 1 {name=l24 sig_type=std_logic lab=vss}
N 840 -30 860 -30 {}
N 860 -30 880 -30 {}
N 860 -30 860 -40 {}
C {capa.sym} 860 -70 2 0 {name=Cw22 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 860 -100 0 1 {name=l25 sig_type=std_logic lab=vss}
N 880 30 900 30 {}
N 900 30 920 30 {}
N 900 30 900 40 {}
C {capa.sym} 900 70 0 0 {name=Cw23 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 100 0 1 {name=l26 sig_type=std_logic lab=vss}
N 920 -30 940 -30 {}
N 940 -30 960 -30 {}
N 940 -30 940 -40 {}
C {capa.sym} 940 -70 2 0 {name=Cw24 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 940 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
N 960 30 980 30 {}
N 980 30 1000 30 {}
N 980 30 980 40 {}
C {capa.sym} 980 70 0 0 {name=Cw25 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 980 100 0 1 {name=l28 sig_type=std_logic lab=vss}
N 1000 -30 1020 -30 {}
N 1020 -30 1040 -30 {}
N 1020 -30 1020 -40 {}
C {capa.sym} 1020 -70 2 0 {name=Cw26 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1020 -100 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1040 30 1060 30 {}
N 1060 30 1080 30 {}
N 1060 30 1060 40 {}
C {capa.sym} 1060 70 0 0 {name=Cw27 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1060 100 0 1 {name=l30 sig_type=std_logic lab=vss}
N 1080 -30 1100 -30 {}
N 1100 -30 1120 -30 {}
N 1100 -30 1100 -40 {}
C {capa.sym} 1100 -70 2 0 {name=Cw28 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1100 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1120 30 1140 30 {}
N 1140 30 1160 30 {}
N 1140 30 1140 40 {}
C {capa.sym} 1140 70 0 0 {name=Cw29 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1140 100 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1160 -30 1180 -30 {}
N 1180 -30 1200 -30 {}
N 1180 -30 1180 -40 {}
C {capa.sym} 1180 -70 2 0 {name=Cw30 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1180 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
N 1200 30 1220 30 {}
N 1220 30 1240 30 {}
N 1220 30 1220 40 {}
C {capa.sym} 1220 70 0 0 {name=Cw31 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1220 100 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1240 -30 1260 -30 {}
N 1260 -30 1280 -30 {}
N 1260 -30 1260 -40 {}
C {capa.sym} 1260 -70 2 0 {name=Cw32 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1260 -100 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1280 30 1300 30 {}
N 1300 30 1320 30 {}
N 1300 30 1300 40 {}
C {capa.sym} 1300 70 0 0 {name=Cw33 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1300 100 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1320 -30 1340 -30 {}
N 1340 -30 1360 -30 {}
N 1340 -30 1340 -40 {}
C {capa.sym} 1340 -70 2 0 {name=Cw34 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1340 -100 0 1 {name=l37 sig_type=std_logic lab=vss}
N 1360 30 1380 30 {}
N 1380 30 1400 30 {}
N 1380 30 1380 40 {}
C {capa.sym} 1380 70 0 0 {name=Cw35 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1380 100 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1400 -30 1420 -30 {}
N 1420 -30 1440 -30 {}
N 1420 -30 1420 -40 {}
C {capa.sym} 1420 -70 2 0 {name=Cw36 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1420 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1440 30 1460 30 {}
N 1460 30 1480 30 {}
N 1460 30 1460 40 {}
C {capa.sym} 1460 70 0 0 {name=Cw37 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1460 100 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1480 -30 1500 -30 {}
N 1500 -30 1520 -30 {}
N 1500 -30 1500 -40 {}
C {capa.sym} 1500 -70 2 0 {name=Cw38 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1500 -100 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1520 30 1540 30 {}
N 1540 30 1560 30 {}
N 1540 30 1540 40 {}
C {capa.sym} 1540 70 0 0 {name=Cw39 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1540 100 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1560 -30 1580 -30 {}
N 1580 -30 1600 -30 {}
N 1580 -30 1580 -40 {}
C {capa.sym} 1580 -70 2 0 {name=Cw40 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1580 -100 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1600 30 1620 30 {}
N 1620 30 1640 30 {}
N 1620 30 1620 40 {}
C {capa.sym} 1620 70 0 0 {name=Cw41 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1620 100 0 1 {name=l44 sig_type=std_logic lab=vss}
N 1640 -30 1660 -30 {}
N 1660 -30 1680 -30 {}
N 1660 -30 1660 -40 {}
C {capa.sym} 1660 -70 2 0 {name=Cw42 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1660 -100 0 1 {name=l45 sig_type=std_logic lab=vss}
N 1680 30 1700 30 {}
N 1700 30 1720 30 {}
N 1700 30 1700 40 {}
C {capa.sym} 1700 70 0 0 {name=Cw43 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1700 100 0 1 {name=l46 sig_type=std_logic lab=vss}
N 1720 -30 1740 -30 {}
N 1740 -30 1760 -30 {}
N 1740 -30 1740 -40 {}
C {capa.sym} 1740 -70 2 0 {name=Cw44 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1740 -100 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1760 30 1780 30 {}
N 1780 30 1800 30 {}
N 1780 30 1780 40 {}
C {capa.sym} 1780 70 0 0 {name=Cw45 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1780 100 0 1 {name=l48 sig_type=std_logic lab=vss}
N 1800 -30 1820 -30 {}
N 1820 -30 1840 -30 {}
N 1820 -30 1820 -40 {}
C {capa.sym} 1820 -70 2 0 {name=Cw46 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1820 -100 0 1 {name=l49 sig_type=std_logic lab=vss}
N 1840 30 1860 30 {}
N 1860 30 1880 30 {}
N 1860 30 1860 40 {}
C {capa.sym} 1860 70 0 0 {name=Cw47 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1860 100 0 1 {name=l50 sig_type=std_logic lab=vss}
N 1880 -30 1900 -30 {}
N 1900 -30 1920 -30 {}
N 1900 -30 1900 -40 {}
C {capa.sym} 1900 -70 2 0 {name=Cw48 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1900 -100 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1920 30 1940 30 {}
N 1940 30 1960 30 {}
N 1940 30 1940 40 {}
C {capa.sym} 1940 70 0 0 {name=Cw49 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1940 100 0 1 {name=l52 sig_type=std_logic lab=vss}
N 1960 -30 1980 -30 {}
N 1980 -30 2000 -30 {}
N 1980 -30 1980 -40 {}
C {capa.sym} 1980 -70 2 0 {name=Cw50 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1980 -100 0 1 {name=l53 sig_type=std_logic lab=vss}
N 2000 30 2020 30 {}
N 2020 30 2040 30 {}
N 2020 30 2020 40 {}
C {capa.sym} 2020 70 0 0 {name=Cw51 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2020 100 0 1 {name=l54 sig_type=std_logic lab=vss}
N 2040 -30 2060 -30 {}
N 2060 -30 2080 -30 {}
N 2060 -30 2060 -40 {}
C {capa.sym} 2060 -70 2 0 {name=Cw52 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2060 -100 0 1 {name=l55 sig_type=std_logic lab=vss}
N 2080 30 2100 30 {}
N 2100 30 2120 30 {}
N 2100 30 2100 40 {}
C {capa.sym} 2100 70 0 0 {name=Cw53 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2100 100 0 1 {name=l56 sig_type=std_logic lab=vss}
N 2120 -30 2140 -30 {}
N 2140 -30 2160 -30 {}
N 2140 -30 2140 -40 {}
C {capa.sym} 2140 -70 2 0 {name=Cw54 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2140 -100 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 30 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RDB w=0.5e-6 l=106.665e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 30 0 1 {name=l60 sig_type=std_logic lab=vss}
T {steering pmos with bulk on ichg, so body effect does not eat the copy headroom} -860 120 0 0 0.2 0.2 {}
T {discharge switches narrow and short for the least leak from the ramp} -860 470 0 0 0.2 0.2 {}
T {cmin: 45 unit plates of 7u x 7u, 74.62 ff each with side wall, and about 0.25 pf of drawn wiring on the ramp, so the} 0 250 0 0 0.2 0.2 {}
T {extracted ramp holds 4.60 pf at code 13 against 4.63 pf planned. bit k adds 2^k units, plates turned so the switch is on the top plate} 0 275 0 0 0.2 0.2 {}
C {capa.sym} -80 400 0 0 {name=Cwvc1 m=1 value=270f lvs_ignore=open}
N -80 340 0 340 {}
N -80 340 -80 370 {}
C {lab_pin.sym} -80 430 0 1 {name=lwvc1 sig_type=std_logic lab=vss}
T {drawn ramp wiring, 0.27 pf in the extracted cell at every code} -330 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 model=cap_cmim w=7.0e-6 l=7.0e-6 m=45 spiceprefix=X}
N 0 340 0 370 {}
C {lab_pin.sym} 0 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 400 2 0 {name=CT10 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
N 0 340 150 340 {}
N 150 340 150 370 {}
N 150 430 150 450 {}
N 150 450 150 470 {}
N 150 450 200 450 {}
C {capa.sym} 200 480 0 0 {name=Cw55 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 510 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 500 0 0 {name=MT10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 110 500 0 1 {name=l63 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 150 500 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 530 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 400 2 0 {name=CT11 model=cap_cmim w=7.0e-6 l=7.0e-6 m=2 spiceprefix=X}
N 150 340 300 340 {}
N 300 340 300 370 {}
N 300 430 300 450 {}
N 300 450 300 470 {}
N 300 450 350 450 {}
C {capa.sym} 350 480 0 0 {name=Cw56 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 510 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 500 0 0 {name=MT11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 500 0 1 {name=l67 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 300 500 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 530 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 400 2 0 {name=CT12 model=cap_cmim w=7.0e-6 l=7.0e-6 m=4 spiceprefix=X}
N 300 340 450 340 {}
N 450 340 450 370 {}
N 450 430 450 450 {}
N 450 450 450 470 {}
N 450 450 500 450 {}
C {capa.sym} 500 480 0 0 {name=Cw57 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 510 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 500 0 0 {name=MT12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 500 0 1 {name=l71 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 450 500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 530 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 2 0 {name=CT13 model=cap_cmim w=7.0e-6 l=7.0e-6 m=8 spiceprefix=X}
N 450 340 600 340 {}
N 600 340 600 370 {}
N 600 430 600 450 {}
N 600 450 600 470 {}
N 600 450 650 450 {}
C {capa.sym} 650 480 0 0 {name=Cw58 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 650 510 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 500 0 0 {name=MT13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 500 0 1 {name=l75 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 600 500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 530 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 400 2 0 {name=CT14 model=cap_cmim w=7.0e-6 l=7.0e-6 m=16 spiceprefix=X}
N 600 340 750 340 {}
N 750 340 750 370 {}
N 750 430 750 450 {}
N 750 450 750 470 {}
N 750 450 800 450 {}
C {capa.sym} 800 480 0 0 {name=Cw59 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 510 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 500 0 0 {name=MT14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 500 0 1 {name=l79 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 750 500 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 530 0 1 {name=l81 sig_type=std_logic lab=vss}
T {off leakage of the lv nmos grows with w and, through its halo, with l: at ff and 70 C a 2u/0.13u switch leaks 0.95 na} 0 570 0 0 0.2 0.2 {}
T {and a 1u/10u one 1.2 na, a 0.3u/0.13u one 0.14 na, so every switch on a ramp is 0.3u/0.13u} 0 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 250 0 0 {name=MS1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 410 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 280 -380 340 {}
N -380 340 -380 380 {}
N -380 340 -200 340 {}
N -200 340 0 340 {}
N -200 340 -200 300 {}
N -380 250 -350 250 {}
N -350 250 -350 220 {}
N -350 220 -380 220 {}
N -380 220 -380 180 {}
N -540 180 -500 180 {}
N -500 180 -380 180 {}
N -500 180 -500 620 {}
N -500 620 -380 620 {}
N -420 250 -440 250 {}
N -440 250 -440 330 {}
N -440 330 -440 410 {}
N -440 410 -420 410 {}
N -480 330 -440 330 {}
C {lab_pin.sym} -380 410 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 440 0 1 {name=l83 sig_type=std_logic lab=vss}
T {cmin: 45 unit plates of 7u x 7u, 74.62 ff each with side wall, and about 0.25 pf of drawn wiring on the ramp, so the} 0 650 0 0 0.2 0.2 {}
T {extracted ramp holds 4.60 pf at code 13 against 4.63 pf planned. bit k adds 2^k units, plates turned so the switch is on the top plate} 0 675 0 0 0.2 0.2 {}
C {capa.sym} -80 800 0 0 {name=Cwvc2 m=1 value=270f lvs_ignore=open}
N -80 740 0 740 {}
N -80 740 -80 770 {}
C {lab_pin.sym} -80 830 0 1 {name=lwvc2 sig_type=std_logic lab=vss}
T {drawn ramp wiring, 0.27 pf in the extracted cell at every code} -330 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=45 spiceprefix=X}
N 0 740 0 770 {}
C {lab_pin.sym} 0 830 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 800 2 0 {name=CT20 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
N 0 740 150 740 {}
N 150 740 150 770 {}
N 150 830 150 850 {}
N 150 850 150 870 {}
N 150 850 200 850 {}
C {capa.sym} 200 880 0 0 {name=Cw60 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 910 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 900 0 0 {name=MT20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 110 900 0 1 {name=l86 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 150 900 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 930 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 800 2 0 {name=CT21 model=cap_cmim w=7.0e-6 l=7.0e-6 m=2 spiceprefix=X}
N 150 740 300 740 {}
N 300 740 300 770 {}
N 300 830 300 850 {}
N 300 850 300 870 {}
N 300 850 350 850 {}
C {capa.sym} 350 880 0 0 {name=Cw61 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 910 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 900 0 0 {name=MT21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 900 0 1 {name=l90 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 300 900 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 930 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 800 2 0 {name=CT22 model=cap_cmim w=7.0e-6 l=7.0e-6 m=4 spiceprefix=X}
N 300 740 450 740 {}
N 450 740 450 770 {}
N 450 830 450 850 {}
N 450 850 450 870 {}
N 450 850 500 850 {}
C {capa.sym} 500 880 0 0 {name=Cw62 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 910 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 900 0 0 {name=MT22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 900 0 1 {name=l94 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 450 900 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 930 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 800 2 0 {name=CT23 model=cap_cmim w=7.0e-6 l=7.0e-6 m=8 spiceprefix=X}
N 450 740 600 740 {}
N 600 740 600 770 {}
N 600 830 600 850 {}
N 600 850 600 870 {}
N 600 850 650 850 {}
C {capa.sym} 650 880 0 0 {name=Cw63 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 650 910 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 900 0 0 {name=MT23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 900 0 1 {name=l98 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 600 900 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 930 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 800 2 0 {name=CT24 model=cap_cmim w=7.0e-6 l=7.0e-6 m=16 spiceprefix=X}
N 600 740 750 740 {}
N 750 740 750 770 {}
N 750 830 750 850 {}
N 750 850 750 870 {}
N 750 850 800 850 {}
C {capa.sym} 800 880 0 0 {name=Cw64 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 910 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 900 0 0 {name=MT24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 900 0 1 {name=l102 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 750 900 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 930 0 1 {name=l104 sig_type=std_logic lab=vss}
T {off leakage of the lv nmos grows with w and, through its halo, with l: at ff and 70 C a 2u/0.13u switch leaks 0.95 na} 0 970 0 0 0.2 0.2 {}
T {and a 1u/10u one 1.2 na, a 0.3u/0.13u one 0.14 na, so every switch on a ramp is 0.3u/0.13u} 0 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 650 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 810 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 810 0 0 {name=MD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c2 also cleared in reset} -300 900 0 0 0.2 0.2 {}
N -380 680 -380 740 {}
N -380 740 -380 780 {}
N -380 740 -260 740 {}
N -260 740 -260 780 {}
N -260 740 -200 740 {}
N -200 740 0 740 {}
N -200 740 -200 700 {}
N -380 650 -350 650 {}
N -350 650 -350 620 {}
N -350 620 -380 620 {}
N -420 650 -440 650 {}
N -440 650 -440 730 {}
N -440 730 -440 810 {}
N -440 810 -420 810 {}
N -480 730 -440 730 {}
N -300 810 -320 810 {}
N -320 810 -320 870 {}
C {lab_pin.sym} -380 810 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 840 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 810 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 840 0 1 {name=l108 sig_type=std_logic lab=vss}
T {drawn in whole rows of ten plates, vc1 on rows 0 to 2, 9 to 11, 13 and 14 of sixteen, each bit one group at a row end} 900 520 0 0 0.2 0.2 {}
T {a ring of 56 dummy plates of 7u x 7u around the array and 8 spares at the ends of the edge rows, both plates on vss} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 680 0 0 {name=CDUM model=cap_cmim w=7.0e-6 l=7.0e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 1000 650 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 710 0 1 {name=l110 sig_type=std_logic lab=vss}
T {an off bit floats on its switch drain, so the switch leak sets how much of it the ramp still sees} 0 1020 0 0 0.2 0.2 {}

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
C {iopin.sym} -200 800 0 0 {name=p6 lab=vc2}
C {ipin.sym} -480 830 0 0 {name=p7 lab=q}
C {ipin.sym} -480 330 0 0 {name=p8 lab=qn}
C {ipin.sym} -310 1050 0 0 {name=p9 lab=rstb}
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
T {discharge switches narrow and short, two in series, for the least leak from the ramp} -860 560 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 130 500 0 0 {name=MT10B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 110 500 0 1 {name=l63 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 150 500 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 400 2 0 {name=CT11 model=cap_cmim w=7.0e-6 l=7.0e-6 m=2 spiceprefix=X}
N 150 340 300 340 {}
N 300 340 300 370 {}
N 300 430 300 450 {}
N 300 450 300 470 {}
N 300 450 350 450 {}
C {capa.sym} 350 480 0 0 {name=Cw56 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 510 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 500 0 0 {name=MT11B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 500 0 1 {name=l67 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 300 500 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 400 2 0 {name=CT12 model=cap_cmim w=7.0e-6 l=7.0e-6 m=4 spiceprefix=X}
N 300 340 450 340 {}
N 450 340 450 370 {}
N 450 430 450 450 {}
N 450 450 450 470 {}
N 450 450 500 450 {}
C {capa.sym} 500 480 0 0 {name=Cw57 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 510 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 500 0 0 {name=MT12B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 500 0 1 {name=l71 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 450 500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 2 0 {name=CT13 model=cap_cmim w=7.0e-6 l=7.0e-6 m=8 spiceprefix=X}
N 450 340 600 340 {}
N 600 340 600 370 {}
N 600 430 600 450 {}
N 600 450 600 470 {}
N 600 450 650 450 {}
C {capa.sym} 650 480 0 0 {name=Cw58 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 650 510 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 500 0 0 {name=MT13B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 500 0 1 {name=l75 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 600 500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 400 2 0 {name=CT14 model=cap_cmim w=7.0e-6 l=7.0e-6 m=16 spiceprefix=X}
N 600 340 750 340 {}
N 750 340 750 370 {}
N 750 430 750 450 {}
N 750 450 750 470 {}
N 750 450 800 450 {}
C {capa.sym} 800 480 0 0 {name=Cw59 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 510 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 500 0 0 {name=MT14B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 500 0 1 {name=l79 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 750 500 0 1 {name=l80 sig_type=std_logic lab=vss}
T {off leakage of the lv nmos grows with w and, through its halo, with l: at ff and 70 C a 2u/0.13u switch leaks 0.95 na} 0 640 0 0 0.2 0.2 {}
T {and a 1u/10u one 1.2 na, a 0.3u/0.13u one 0.14 na, so every switch on a ramp is 0.3u/0.13u} 0 665 0 0 0.2 0.2 {}
T {each switch is two in series: the middle node rises in the off state and turns the upper gate negative} 0 690 0 0 0.2 0.2 {}
T {against its source, so at ff and 70 C the stack leaks 0.06 na against 0.14 na for one device} 0 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 250 0 0 {name=MS1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 410 0 0 {name=MD1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
N -500 180 -500 720 {}
N -500 720 -380 720 {}
N -420 250 -440 250 {}
N -440 250 -440 330 {}
N -440 330 -440 410 {}
N -440 410 -420 410 {}
N -480 330 -440 330 {}
C {lab_pin.sym} -380 410 0 1 {name=l82 sig_type=std_logic lab=vss}
T {cmin: 45 unit plates of 7u x 7u, 74.62 ff each with side wall, and about 0.25 pf of drawn wiring on the ramp, so the} 0 750 0 0 0.2 0.2 {}
T {extracted ramp holds 4.60 pf at code 13 against 4.63 pf planned. bit k adds 2^k units, plates turned so the switch is on the top plate} 0 775 0 0 0.2 0.2 {}
C {capa.sym} -80 900 0 0 {name=Cwvc2 m=1 value=270f lvs_ignore=open}
N -80 840 0 840 {}
N -80 840 -80 870 {}
C {lab_pin.sym} -80 930 0 1 {name=lwvc2 sig_type=std_logic lab=vss}
T {drawn ramp wiring, 0.27 pf in the extracted cell at every code} -330 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=45 spiceprefix=X}
N 0 840 0 870 {}
C {lab_pin.sym} 0 930 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 900 2 0 {name=CT20 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
N 0 840 150 840 {}
N 150 840 150 870 {}
N 150 930 150 950 {}
N 150 950 150 970 {}
N 150 950 200 950 {}
C {capa.sym} 200 980 0 0 {name=Cw60 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1010 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 1000 0 0 {name=MT20B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 110 1000 0 1 {name=l86 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 150 1000 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 900 2 0 {name=CT21 model=cap_cmim w=7.0e-6 l=7.0e-6 m=2 spiceprefix=X}
N 150 840 300 840 {}
N 300 840 300 870 {}
N 300 930 300 950 {}
N 300 950 300 970 {}
N 300 950 350 950 {}
C {capa.sym} 350 980 0 0 {name=Cw61 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 1010 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1000 0 0 {name=MT21B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1000 0 1 {name=l90 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 300 1000 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 900 2 0 {name=CT22 model=cap_cmim w=7.0e-6 l=7.0e-6 m=4 spiceprefix=X}
N 300 840 450 840 {}
N 450 840 450 870 {}
N 450 930 450 950 {}
N 450 950 450 970 {}
N 450 950 500 950 {}
C {capa.sym} 500 980 0 0 {name=Cw62 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 1010 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 1000 0 0 {name=MT22B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 1000 0 1 {name=l94 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 450 1000 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 900 2 0 {name=CT23 model=cap_cmim w=7.0e-6 l=7.0e-6 m=8 spiceprefix=X}
N 450 840 600 840 {}
N 600 840 600 870 {}
N 600 930 600 950 {}
N 600 950 600 970 {}
N 600 950 650 950 {}
C {capa.sym} 650 980 0 0 {name=Cw63 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 650 1010 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1000 0 0 {name=MT23B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1000 0 1 {name=l98 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 600 1000 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 900 2 0 {name=CT24 model=cap_cmim w=7.0e-6 l=7.0e-6 m=16 spiceprefix=X}
N 600 840 750 840 {}
N 750 840 750 870 {}
N 750 930 750 950 {}
N 750 950 750 970 {}
N 750 950 800 950 {}
C {capa.sym} 800 980 0 0 {name=Cw64 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 1010 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 1000 0 0 {name=MT24B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 1000 0 1 {name=l102 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 750 1000 0 1 {name=l103 sig_type=std_logic lab=vss}
T {off leakage of the lv nmos grows with w and, through its halo, with l: at ff and 70 C a 2u/0.13u switch leaks 0.95 na} 0 1140 0 0 0.2 0.2 {}
T {and a 1u/10u one 1.2 na, a 0.3u/0.13u one 0.14 na, so every switch on a ramp is 0.3u/0.13u} 0 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 750 0 0 {name=MS2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 910 0 0 {name=MD2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 910 0 0 {name=MD3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {c2 also cleared in reset} -300 1080 0 0 0.2 0.2 {}
N -380 780 -380 840 {}
N -380 840 -380 880 {}
N -380 840 -260 840 {}
N -260 840 -260 880 {}
N -260 840 -200 840 {}
N -200 840 0 840 {}
N -200 840 -200 800 {}
N -380 750 -350 750 {}
N -350 750 -350 720 {}
N -350 720 -380 720 {}
N -420 750 -440 750 {}
N -440 750 -440 830 {}
N -440 830 -440 910 {}
N -440 910 -420 910 {}
N -480 830 -440 830 {}
C {lab_pin.sym} -380 910 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 910 0 1 {name=l107 sig_type=std_logic lab=vss}
T {drawn in whole rows of ten plates, vc1 on rows 0 to 2, 9 to 11, 13 and 14 of sixteen, each bit one group at a row end} 900 520 0 0 0.2 0.2 {}
T {a ring of 56 dummy plates of 7u x 7u around the array and 8 spares at the ends of the edge rows, both plates on vss} 900 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 780 0 0 {name=CDUM model=cap_cmim w=7.0e-6 l=7.0e-6 m=64 spiceprefix=X}
C {lab_pin.sym} 1000 750 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 810 0 1 {name=l110 sig_type=std_logic lab=vss}
T {an off bit floats on its switch drain, so the switch leak sets how much of it the ramp still sees} 0 1215 0 0 0.2 0.2 {}
N 150 530 150 540 {}
N 150 540 150 550 {}
N 150 540 200 540 {}
C {lab_wire.sym} 180 540 0 0 {name=l111 sig_type=std_logic lab=mt10_mid}
C {capa.sym} 200 570 0 0 {name=Cw65 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 600 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 580 0 0 {name=MT10A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 110 580 0 1 {name=l113 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 150 580 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 610 0 1 {name=l115 sig_type=std_logic lab=vss}
N 300 530 300 540 {}
N 300 540 300 550 {}
N 300 540 350 540 {}
C {lab_wire.sym} 330 540 0 0 {name=l116 sig_type=std_logic lab=mt11_mid}
C {capa.sym} 350 570 0 0 {name=Cw66 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 600 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 580 0 0 {name=MT11A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 580 0 1 {name=l118 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 300 580 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 610 0 1 {name=l120 sig_type=std_logic lab=vss}
N 450 530 450 540 {}
N 450 540 450 550 {}
N 450 540 500 540 {}
C {lab_wire.sym} 480 540 0 0 {name=l121 sig_type=std_logic lab=mt12_mid}
C {capa.sym} 500 570 0 0 {name=Cw67 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 600 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 580 0 0 {name=MT12A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 580 0 1 {name=l123 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 450 580 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 610 0 1 {name=l125 sig_type=std_logic lab=vss}
N 600 530 600 540 {}
N 600 540 600 550 {}
N 600 540 650 540 {}
C {lab_wire.sym} 630 540 0 0 {name=l126 sig_type=std_logic lab=mt13_mid}
C {capa.sym} 650 570 0 0 {name=Cw68 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 650 600 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 580 0 0 {name=MT13A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 580 0 1 {name=l128 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 600 580 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 610 0 1 {name=l130 sig_type=std_logic lab=vss}
N 750 530 750 540 {}
N 750 540 750 550 {}
N 750 540 800 540 {}
C {lab_wire.sym} 780 540 0 0 {name=l131 sig_type=std_logic lab=mt14_mid}
C {capa.sym} 800 570 0 0 {name=Cw69 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 600 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 580 0 0 {name=MT14A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 580 0 1 {name=l133 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 750 580 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 610 0 1 {name=l135 sig_type=std_logic lab=vss}
N 150 1030 150 1040 {}
N 150 1040 150 1050 {}
N 150 1040 200 1040 {}
C {lab_wire.sym} 180 1040 0 0 {name=l136 sig_type=std_logic lab=mt20_mid}
C {capa.sym} 200 1070 0 0 {name=Cw70 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 1100 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 1080 0 0 {name=MT20A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 110 1080 0 1 {name=l138 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 150 1080 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 1110 0 1 {name=l140 sig_type=std_logic lab=vss}
N 300 1030 300 1040 {}
N 300 1040 300 1050 {}
N 300 1040 350 1040 {}
C {lab_wire.sym} 330 1040 0 0 {name=l141 sig_type=std_logic lab=mt21_mid}
C {capa.sym} 350 1070 0 0 {name=Cw71 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 1100 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1080 0 0 {name=MT21A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1080 0 1 {name=l143 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 300 1080 0 1 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1110 0 1 {name=l145 sig_type=std_logic lab=vss}
N 450 1030 450 1040 {}
N 450 1040 450 1050 {}
N 450 1040 500 1040 {}
C {lab_wire.sym} 480 1040 0 0 {name=l146 sig_type=std_logic lab=mt22_mid}
C {capa.sym} 500 1070 0 0 {name=Cw72 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 1100 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 1080 0 0 {name=MT22A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 410 1080 0 1 {name=l148 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 450 1080 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 1110 0 1 {name=l150 sig_type=std_logic lab=vss}
N 600 1030 600 1040 {}
N 600 1040 600 1050 {}
N 600 1040 650 1040 {}
C {lab_wire.sym} 630 1040 0 0 {name=l151 sig_type=std_logic lab=mt23_mid}
C {capa.sym} 650 1070 0 0 {name=Cw73 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 650 1100 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1080 0 0 {name=MT23A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1080 0 1 {name=l153 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 600 1080 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1110 0 1 {name=l155 sig_type=std_logic lab=vss}
N 750 1030 750 1040 {}
N 750 1040 750 1050 {}
N 750 1040 800 1040 {}
C {lab_wire.sym} 780 1040 0 0 {name=l156 sig_type=std_logic lab=mt24_mid}
C {capa.sym} 800 1070 0 0 {name=Cw74 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 1100 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 1080 0 0 {name=MT24A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 1080 0 1 {name=l158 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 750 1080 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 1110 0 1 {name=l160 sig_type=std_logic lab=vss}
N -440 410 -440 490 {}
N -440 490 -420 490 {}
N -380 440 -380 450 {}
N -380 450 -380 460 {}
N -380 450 -340 450 {}
C {lab_wire.sym} -360 450 0 0 {name=l161 sig_type=std_logic lab=md1_mid}
C {capa.sym} -340 480 0 0 {name=Cw75 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -340 510 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 490 0 0 {name=MD1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 490 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 520 0 1 {name=l164 sig_type=std_logic lab=vss}
N -440 910 -440 990 {}
N -440 990 -420 990 {}
N -380 940 -380 950 {}
N -380 950 -380 960 {}
N -380 950 -350 950 {}
C {lab_wire.sym} -370 950 0 0 {name=l165 sig_type=std_logic lab=md2_mid}
C {capa.sym} -350 980 0 0 {name=Cw76 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -350 1010 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 990 0 0 {name=MD2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 990 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 1020 0 1 {name=l168 sig_type=std_logic lab=vss}
N -300 910 -310 910 {}
N -310 910 -310 990 {}
N -310 990 -300 990 {}
N -310 990 -310 1050 {}
N -260 940 -260 950 {}
N -260 950 -260 960 {}
N -260 950 -220 950 {}
C {lab_wire.sym} -240 950 0 0 {name=l169 sig_type=std_logic lab=md3_mid}
C {capa.sym} -220 980 0 0 {name=Cw77 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -220 1010 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 990 0 0 {name=MD3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 990 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 1020 0 1 {name=l172 sig_type=std_logic lab=vss}

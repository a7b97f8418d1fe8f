v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=vbp}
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
T {c: a copy of one half of the reference's pmos diode, I/2 into the sink diode MNR. off while en is low, because vbp is then at vdd} 600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MPC0 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 620 -570 0 1 {name=l186 lab=mpc_1}
C {lab_pin.sym} 580 -600 0 1 {name=l187 lab=vbp}
C {lab_pin.sym} 620 -600 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -520 0 0 {name=MPC1 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -550 0 1 {name=l189 lab=mpc_1}
C {lab_pin.sym} 620 -490 0 1 {name=l190 lab=mpc_2}
C {lab_pin.sym} 580 -520 0 1 {name=l191 lab=vbp}
C {lab_pin.sym} 620 -520 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -440 0 0 {name=MPC2 l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l193 lab=mpc_2}
C {lab_pin.sym} 620 -410 0 1 {name=l194 lab=vsink}
C {lab_pin.sym} 580 -440 0 1 {name=l195 lab=vbp}
C {lab_pin.sym} 620 -440 0 1 {name=l196 lab=vdd}
T {d: dummy stacks closing the drawn row d a b c b a d, every terminal at vdd} -300 -340 0 0 0.2 0.2 {}
T {sink diode MNR and the comparator tail sinks MN1 and MN2: each two stacks of six 1u/10u in series, w/l 1/30 and 120 um2. at I/2 the diode runs in moderate inversion at vgs 0.24 to 0.32 V, 8 to 13 ut, so it is saturated at every corner, and with the drain at 0.6 to 1 V a sink carries 1.02 to 1.04 times I/2 (doc/failures/mirror-sink-dibl.md)} -300 -280 0 0 0.2 0.2 {}
T {drawn as folded stacks in rows, top to bottom: dummy row, MNRA, MN1A, MN2A, MN2B, MN1B, MNRB, dummy row} -300 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 380 0 0 {name=MNRA0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 350 0 1 {name=l197 lab=mnra_1}
C {lab_pin.sym} -130 410 0 1 {name=l198 lab=vss}
C {lab_pin.sym} -170 380 0 1 {name=l199 lab=vsink}
C {lab_pin.sym} -130 380 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 300 0 0 {name=MNRA1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 270 0 1 {name=l201 lab=mnra_2}
C {lab_pin.sym} -130 330 0 1 {name=l202 lab=mnra_1}
C {lab_pin.sym} -170 300 0 1 {name=l203 lab=vsink}
C {lab_pin.sym} -130 300 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 220 0 0 {name=MNRA2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 190 0 1 {name=l205 lab=mnra_3}
C {lab_pin.sym} -130 250 0 1 {name=l206 lab=mnra_2}
C {lab_pin.sym} -170 220 0 1 {name=l207 lab=vsink}
C {lab_pin.sym} -130 220 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 140 0 0 {name=MNRA3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 110 0 1 {name=l209 lab=mnra_4}
C {lab_pin.sym} -130 170 0 1 {name=l210 lab=mnra_3}
C {lab_pin.sym} -170 140 0 1 {name=l211 lab=vsink}
C {lab_pin.sym} -130 140 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 60 0 0 {name=MNRA4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 30 0 1 {name=l213 lab=mnra_5}
C {lab_pin.sym} -130 90 0 1 {name=l214 lab=mnra_4}
C {lab_pin.sym} -170 60 0 1 {name=l215 lab=vsink}
C {lab_pin.sym} -130 60 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -20 0 0 {name=MNRA5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -50 0 1 {name=l217 lab=vsink}
C {lab_pin.sym} -130 10 0 1 {name=l218 lab=mnra_5}
C {lab_pin.sym} -170 -20 0 1 {name=l219 lab=vsink}
C {lab_pin.sym} -130 -20 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MNRB0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l221 lab=mnrb_1}
C {lab_pin.sym} 20 410 0 1 {name=l222 lab=vss}
C {lab_pin.sym} -20 380 0 1 {name=l223 lab=vsink}
C {lab_pin.sym} 20 380 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNRB1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l225 lab=mnrb_2}
C {lab_pin.sym} 20 330 0 1 {name=l226 lab=mnrb_1}
C {lab_pin.sym} -20 300 0 1 {name=l227 lab=vsink}
C {lab_pin.sym} 20 300 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNRB2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l229 lab=mnrb_3}
C {lab_pin.sym} 20 250 0 1 {name=l230 lab=mnrb_2}
C {lab_pin.sym} -20 220 0 1 {name=l231 lab=vsink}
C {lab_pin.sym} 20 220 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNRB3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l233 lab=mnrb_4}
C {lab_pin.sym} 20 170 0 1 {name=l234 lab=mnrb_3}
C {lab_pin.sym} -20 140 0 1 {name=l235 lab=vsink}
C {lab_pin.sym} 20 140 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNRB4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l237 lab=mnrb_5}
C {lab_pin.sym} 20 90 0 1 {name=l238 lab=mnrb_4}
C {lab_pin.sym} -20 60 0 1 {name=l239 lab=vsink}
C {lab_pin.sym} 20 60 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNRB5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l241 lab=vsink}
C {lab_pin.sym} 20 10 0 1 {name=l242 lab=mnrb_5}
C {lab_pin.sym} -20 -20 0 1 {name=l243 lab=vsink}
C {lab_pin.sym} 20 -20 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 380 0 0 {name=MN1A0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 350 0 1 {name=l245 lab=mn1a_1}
C {lab_pin.sym} 170 410 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 130 380 0 1 {name=l247 lab=vsink}
C {lab_pin.sym} 170 380 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=MN1A1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l249 lab=mn1a_2}
C {lab_pin.sym} 170 330 0 1 {name=l250 lab=mn1a_1}
C {lab_pin.sym} 130 300 0 1 {name=l251 lab=vsink}
C {lab_pin.sym} 170 300 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 220 0 0 {name=MN1A2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 190 0 1 {name=l253 lab=mn1a_3}
C {lab_pin.sym} 170 250 0 1 {name=l254 lab=mn1a_2}
C {lab_pin.sym} 130 220 0 1 {name=l255 lab=vsink}
C {lab_pin.sym} 170 220 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 140 0 0 {name=MN1A3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 110 0 1 {name=l257 lab=mn1a_4}
C {lab_pin.sym} 170 170 0 1 {name=l258 lab=mn1a_3}
C {lab_pin.sym} 130 140 0 1 {name=l259 lab=vsink}
C {lab_pin.sym} 170 140 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=MN1A4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l261 lab=mn1a_5}
C {lab_pin.sym} 170 90 0 1 {name=l262 lab=mn1a_4}
C {lab_pin.sym} 130 60 0 1 {name=l263 lab=vsink}
C {lab_pin.sym} 170 60 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -20 0 0 {name=MN1A5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -50 0 1 {name=l265 lab=ibias1}
C {lab_pin.sym} 170 10 0 1 {name=l266 lab=mn1a_5}
C {lab_pin.sym} 130 -20 0 1 {name=l267 lab=vsink}
C {lab_pin.sym} 170 -20 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MN1B0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l269 lab=mn1b_1}
C {lab_pin.sym} 320 410 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 280 380 0 1 {name=l271 lab=vsink}
C {lab_pin.sym} 320 380 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN1B1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l273 lab=mn1b_2}
C {lab_pin.sym} 320 330 0 1 {name=l274 lab=mn1b_1}
C {lab_pin.sym} 280 300 0 1 {name=l275 lab=vsink}
C {lab_pin.sym} 320 300 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MN1B2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l277 lab=mn1b_3}
C {lab_pin.sym} 320 250 0 1 {name=l278 lab=mn1b_2}
C {lab_pin.sym} 280 220 0 1 {name=l279 lab=vsink}
C {lab_pin.sym} 320 220 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=MN1B3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 110 0 1 {name=l281 lab=mn1b_4}
C {lab_pin.sym} 320 170 0 1 {name=l282 lab=mn1b_3}
C {lab_pin.sym} 280 140 0 1 {name=l283 lab=vsink}
C {lab_pin.sym} 320 140 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN1B4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l285 lab=mn1b_5}
C {lab_pin.sym} 320 90 0 1 {name=l286 lab=mn1b_4}
C {lab_pin.sym} 280 60 0 1 {name=l287 lab=vsink}
C {lab_pin.sym} 320 60 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=MN1B5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l289 lab=ibias1}
C {lab_pin.sym} 320 10 0 1 {name=l290 lab=mn1b_5}
C {lab_pin.sym} 280 -20 0 1 {name=l291 lab=vsink}
C {lab_pin.sym} 320 -20 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 380 0 0 {name=MN2A0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 350 0 1 {name=l293 lab=mn2a_1}
C {lab_pin.sym} 470 410 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 430 380 0 1 {name=l295 lab=vsink}
C {lab_pin.sym} 470 380 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MN2A1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=l297 lab=mn2a_2}
C {lab_pin.sym} 470 330 0 1 {name=l298 lab=mn2a_1}
C {lab_pin.sym} 430 300 0 1 {name=l299 lab=vsink}
C {lab_pin.sym} 470 300 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 220 0 0 {name=MN2A2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 190 0 1 {name=l301 lab=mn2a_3}
C {lab_pin.sym} 470 250 0 1 {name=l302 lab=mn2a_2}
C {lab_pin.sym} 430 220 0 1 {name=l303 lab=vsink}
C {lab_pin.sym} 470 220 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 140 0 0 {name=MN2A3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 110 0 1 {name=l305 lab=mn2a_4}
C {lab_pin.sym} 470 170 0 1 {name=l306 lab=mn2a_3}
C {lab_pin.sym} 430 140 0 1 {name=l307 lab=vsink}
C {lab_pin.sym} 470 140 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 60 0 0 {name=MN2A4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l309 lab=mn2a_5}
C {lab_pin.sym} 470 90 0 1 {name=l310 lab=mn2a_4}
C {lab_pin.sym} 430 60 0 1 {name=l311 lab=vsink}
C {lab_pin.sym} 470 60 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -20 0 0 {name=MN2A5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -50 0 1 {name=l313 lab=ibias2}
C {lab_pin.sym} 470 10 0 1 {name=l314 lab=mn2a_5}
C {lab_pin.sym} 430 -20 0 1 {name=l315 lab=vsink}
C {lab_pin.sym} 470 -20 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 380 0 0 {name=MN2B0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l317 lab=mn2b_1}
C {lab_pin.sym} 620 410 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 580 380 0 1 {name=l319 lab=vsink}
C {lab_pin.sym} 620 380 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN2B1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l321 lab=mn2b_2}
C {lab_pin.sym} 620 330 0 1 {name=l322 lab=mn2b_1}
C {lab_pin.sym} 580 300 0 1 {name=l323 lab=vsink}
C {lab_pin.sym} 620 300 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MN2B2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l325 lab=mn2b_3}
C {lab_pin.sym} 620 250 0 1 {name=l326 lab=mn2b_2}
C {lab_pin.sym} 580 220 0 1 {name=l327 lab=vsink}
C {lab_pin.sym} 620 220 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MN2B3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 1 {name=l329 lab=mn2b_4}
C {lab_pin.sym} 620 170 0 1 {name=l330 lab=mn2b_3}
C {lab_pin.sym} 580 140 0 1 {name=l331 lab=vsink}
C {lab_pin.sym} 620 140 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN2B4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l333 lab=mn2b_5}
C {lab_pin.sym} 620 90 0 1 {name=l334 lab=mn2b_4}
C {lab_pin.sym} 580 60 0 1 {name=l335 lab=vsink}
C {lab_pin.sym} 620 60 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -20 0 0 {name=MN2B5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l337 lab=ibias2}
C {lab_pin.sym} 620 10 0 1 {name=l338 lab=mn2b_5}
C {lab_pin.sym} 580 -20 0 1 {name=l339 lab=vsink}
C {lab_pin.sym} 620 -20 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 380 0 0 {name=MND0 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 350 0 1 {name=l341 lab=vss}
C {lab_pin.sym} -280 410 0 1 {name=l342 lab=vss}
C {lab_pin.sym} -320 380 0 1 {name=l343 lab=vss}
C {lab_pin.sym} -280 380 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=MND1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 1 {name=l345 lab=vss}
C {lab_pin.sym} -280 330 0 1 {name=l346 lab=vss}
C {lab_pin.sym} -320 300 0 1 {name=l347 lab=vss}
C {lab_pin.sym} -280 300 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 220 0 0 {name=MND2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 190 0 1 {name=l349 lab=vss}
C {lab_pin.sym} -280 250 0 1 {name=l350 lab=vss}
C {lab_pin.sym} -320 220 0 1 {name=l351 lab=vss}
C {lab_pin.sym} -280 220 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 140 0 0 {name=MND3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 110 0 1 {name=l353 lab=vss}
C {lab_pin.sym} -280 170 0 1 {name=l354 lab=vss}
C {lab_pin.sym} -320 140 0 1 {name=l355 lab=vss}
C {lab_pin.sym} -280 140 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MND4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l357 lab=vss}
C {lab_pin.sym} -280 90 0 1 {name=l358 lab=vss}
C {lab_pin.sym} -320 60 0 1 {name=l359 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -20 0 0 {name=MND5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -50 0 1 {name=l361 lab=vss}
C {lab_pin.sym} -280 10 0 1 {name=l362 lab=vss}
C {lab_pin.sym} -320 -20 0 1 {name=l363 lab=vss}
C {lab_pin.sym} -280 -20 0 1 {name=l364 lab=vss}
T {estimated wire of 2 fF on every internal net, left out of the lvs netlist and replaced by extraction in the drawn view} 0 520 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 570 0 1 {name=lw1a lab=mpa1_1}
C {lab_pin.sym} 0 630 0 1 {name=lw1b lab=vss}
C {capa.sym} 100 600 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 570 0 1 {name=lw2a lab=mpa1_2}
C {lab_pin.sym} 100 630 0 1 {name=lw2b lab=vss}
C {capa.sym} 200 600 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 570 0 1 {name=lw3a lab=mpb1_1}
C {lab_pin.sym} 200 630 0 1 {name=lw3b lab=vss}
C {capa.sym} 300 600 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 570 0 1 {name=lw4a lab=mpb1_2}
C {lab_pin.sym} 300 630 0 1 {name=lw4b lab=vss}
C {capa.sym} 400 600 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 570 0 1 {name=lw5a lab=mpb2_1}
C {lab_pin.sym} 400 630 0 1 {name=lw5b lab=vss}
C {capa.sym} 500 600 0 0 {name=Cw6 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 570 0 1 {name=lw6a lab=mpb2_2}
C {lab_pin.sym} 500 630 0 1 {name=lw6b lab=vss}
C {capa.sym} 600 600 0 0 {name=Cw7 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 570 0 1 {name=lw7a lab=mpa2_1}
C {lab_pin.sym} 600 630 0 1 {name=lw7b lab=vss}
C {capa.sym} 700 600 0 0 {name=Cw8 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 570 0 1 {name=lw8a lab=mpa2_2}
C {lab_pin.sym} 700 630 0 1 {name=lw8b lab=vss}
C {capa.sym} 800 600 0 0 {name=Cw9 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 570 0 1 {name=lw9a lab=mpc_1}
C {lab_pin.sym} 800 630 0 1 {name=lw9b lab=vss}
C {capa.sym} 900 600 0 0 {name=Cw10 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 570 0 1 {name=lw10a lab=mpc_2}
C {lab_pin.sym} 900 630 0 1 {name=lw10b lab=vss}
C {capa.sym} 1000 600 0 0 {name=Cw11 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 570 0 1 {name=lw11a lab=vsink}
C {lab_pin.sym} 1000 630 0 1 {name=lw11b lab=vss}
C {capa.sym} 1100 600 0 0 {name=Cw12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1100 570 0 1 {name=lw12a lab=mnra_1}
C {lab_pin.sym} 1100 630 0 1 {name=lw12b lab=vss}
C {capa.sym} 0 740 0 0 {name=Cw13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 710 0 1 {name=lw13a lab=mnra_2}
C {lab_pin.sym} 0 770 0 1 {name=lw13b lab=vss}
C {capa.sym} 100 740 0 0 {name=Cw14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 710 0 1 {name=lw14a lab=mnra_3}
C {lab_pin.sym} 100 770 0 1 {name=lw14b lab=vss}
C {capa.sym} 200 740 0 0 {name=Cw15 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 710 0 1 {name=lw15a lab=mnra_4}
C {lab_pin.sym} 200 770 0 1 {name=lw15b lab=vss}
C {capa.sym} 300 740 0 0 {name=Cw16 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 710 0 1 {name=lw16a lab=mnra_5}
C {lab_pin.sym} 300 770 0 1 {name=lw16b lab=vss}
C {capa.sym} 400 740 0 0 {name=Cw17 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 710 0 1 {name=lw17a lab=mnrb_1}
C {lab_pin.sym} 400 770 0 1 {name=lw17b lab=vss}
C {capa.sym} 500 740 0 0 {name=Cw18 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 710 0 1 {name=lw18a lab=mnrb_2}
C {lab_pin.sym} 500 770 0 1 {name=lw18b lab=vss}
C {capa.sym} 600 740 0 0 {name=Cw19 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 710 0 1 {name=lw19a lab=mnrb_3}
C {lab_pin.sym} 600 770 0 1 {name=lw19b lab=vss}
C {capa.sym} 700 740 0 0 {name=Cw20 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 710 0 1 {name=lw20a lab=mnrb_4}
C {lab_pin.sym} 700 770 0 1 {name=lw20b lab=vss}
C {capa.sym} 800 740 0 0 {name=Cw21 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 710 0 1 {name=lw21a lab=mnrb_5}
C {lab_pin.sym} 800 770 0 1 {name=lw21b lab=vss}
C {capa.sym} 900 740 0 0 {name=Cw22 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 710 0 1 {name=lw22a lab=mn1a_1}
C {lab_pin.sym} 900 770 0 1 {name=lw22b lab=vss}
C {capa.sym} 1000 740 0 0 {name=Cw23 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 710 0 1 {name=lw23a lab=mn1a_2}
C {lab_pin.sym} 1000 770 0 1 {name=lw23b lab=vss}
C {capa.sym} 1100 740 0 0 {name=Cw24 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1100 710 0 1 {name=lw24a lab=mn1a_3}
C {lab_pin.sym} 1100 770 0 1 {name=lw24b lab=vss}
C {capa.sym} 0 880 0 0 {name=Cw25 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 850 0 1 {name=lw25a lab=mn1a_4}
C {lab_pin.sym} 0 910 0 1 {name=lw25b lab=vss}
C {capa.sym} 100 880 0 0 {name=Cw26 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 850 0 1 {name=lw26a lab=mn1a_5}
C {lab_pin.sym} 100 910 0 1 {name=lw26b lab=vss}
C {capa.sym} 200 880 0 0 {name=Cw27 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 850 0 1 {name=lw27a lab=mn1b_1}
C {lab_pin.sym} 200 910 0 1 {name=lw27b lab=vss}
C {capa.sym} 300 880 0 0 {name=Cw28 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 850 0 1 {name=lw28a lab=mn1b_2}
C {lab_pin.sym} 300 910 0 1 {name=lw28b lab=vss}
C {capa.sym} 400 880 0 0 {name=Cw29 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 850 0 1 {name=lw29a lab=mn1b_3}
C {lab_pin.sym} 400 910 0 1 {name=lw29b lab=vss}
C {capa.sym} 500 880 0 0 {name=Cw30 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 850 0 1 {name=lw30a lab=mn1b_4}
C {lab_pin.sym} 500 910 0 1 {name=lw30b lab=vss}
C {capa.sym} 600 880 0 0 {name=Cw31 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 850 0 1 {name=lw31a lab=mn1b_5}
C {lab_pin.sym} 600 910 0 1 {name=lw31b lab=vss}
C {capa.sym} 700 880 0 0 {name=Cw32 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 700 850 0 1 {name=lw32a lab=mn2a_1}
C {lab_pin.sym} 700 910 0 1 {name=lw32b lab=vss}
C {capa.sym} 800 880 0 0 {name=Cw33 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 850 0 1 {name=lw33a lab=mn2a_2}
C {lab_pin.sym} 800 910 0 1 {name=lw33b lab=vss}
C {capa.sym} 900 880 0 0 {name=Cw34 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 850 0 1 {name=lw34a lab=mn2a_3}
C {lab_pin.sym} 900 910 0 1 {name=lw34b lab=vss}
C {capa.sym} 1000 880 0 0 {name=Cw35 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1000 850 0 1 {name=lw35a lab=mn2a_4}
C {lab_pin.sym} 1000 910 0 1 {name=lw35b lab=vss}
C {capa.sym} 1100 880 0 0 {name=Cw36 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1100 850 0 1 {name=lw36a lab=mn2a_5}
C {lab_pin.sym} 1100 910 0 1 {name=lw36b lab=vss}
C {capa.sym} 0 1020 0 0 {name=Cw37 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 990 0 1 {name=lw37a lab=mn2b_1}
C {lab_pin.sym} 0 1050 0 1 {name=lw37b lab=vss}
C {capa.sym} 100 1020 0 0 {name=Cw38 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 990 0 1 {name=lw38a lab=mn2b_2}
C {lab_pin.sym} 100 1050 0 1 {name=lw38b lab=vss}
C {capa.sym} 200 1020 0 0 {name=Cw39 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 990 0 1 {name=lw39a lab=mn2b_3}
C {lab_pin.sym} 200 1050 0 1 {name=lw39b lab=vss}
C {capa.sym} 300 1020 0 0 {name=Cw40 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 300 990 0 1 {name=lw40a lab=mn2b_4}
C {lab_pin.sym} 300 1050 0 1 {name=lw40b lab=vss}
C {capa.sym} 400 1020 0 0 {name=Cw41 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 400 990 0 1 {name=lw41a lab=mn2b_5}
C {lab_pin.sym} 400 1050 0 1 {name=lw41b lab=vss}

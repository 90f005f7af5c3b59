v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch  PTAT and constant-gm bias currents
============================================================} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {lab_pin.sym} -300 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {opin.sym} -300 40 0 0 {name=p2 lab=ib_vco}
C {lab_pin.sym} -300 40 0 0 {name=l2 sig_type=std_logic lab=ib_vco}
C {opin.sym} -300 80 0 0 {name=p3 lab=ib_div1}
C {lab_pin.sym} -300 80 0 0 {name=l3 sig_type=std_logic lab=ib_div1}
C {opin.sym} -300 120 0 0 {name=p4 lab=ib_div2}
C {lab_pin.sym} -300 120 0 0 {name=l4 sig_type=std_logic lab=ib_div2}
C {opin.sym} -300 160 0 0 {name=p5 lab=ib_drvi}
C {lab_pin.sym} -300 160 0 0 {name=l5 sig_type=std_logic lab=ib_drvi}
C {opin.sym} -300 200 0 0 {name=p6 lab=ib_drvq}
C {lab_pin.sym} -300 200 0 0 {name=l6 sig_type=std_logic lab=ib_drvq}
C {opin.sym} -300 240 0 0 {name=p7 lab=ib_sspd}
C {lab_pin.sym} -300 240 0 0 {name=l7 sig_type=std_logic lab=ib_sspd}
C {opin.sym} -300 280 0 0 {name=p8 lab=ib_dz}
C {lab_pin.sym} -300 280 0 0 {name=l8 sig_type=std_logic lab=ib_dz}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} -300 320 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd25}
C {lab_pin.sym} -300 360 0 0 {name=l10 sig_type=std_logic lab=vdd25}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {lab_pin.sym} -300 400 0 0 {name=l11 sig_type=std_logic lab=vss}
T {------------ enable and level shift ------------} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l12 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -200 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -230 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {MI1 enable inverter, logic speed} -40 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=l16 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 -200 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 -170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -200 0 1 {name=l19 sig_type=std_logic lab=vss}
T {MI2 enable inverter} 380 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -200 0 0 {name=ML1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l20 sig_type=std_logic lab=xm}
C {lab_pin.sym} 820 -200 0 0 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 -170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {ML1 long L holds the on-state current under 4 uA} 800 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -200 0 0 {name=ML3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -170 0 1 {name=l24 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1240 -200 0 0 {name=l25 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1280 -230 0 1 {name=l26 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1280 -200 0 1 {name=l27 sig_type=std_logic lab=vdd25}
T {ML3 mirror shifter, no latch, because the latching form failed to converge at -40 C} 1220 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=ML4 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -170 0 1 {name=l28 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1660 -200 0 0 {name=l29 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1700 -230 0 1 {name=l30 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1700 -200 0 1 {name=l31 sig_type=std_logic lab=vdd25}
T {ML4 pulls xb to vdd25 when en is high} 1640 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=ML2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l32 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 20 0 0 {name=l33 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 50 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l35 sig_type=std_logic lab=vss}
T {ML2 pulls xb low when en is low} -40 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 20 0 0 {name=ML5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 50 0 1 {name=l36 sig_type=std_logic lab=xa}
C {lab_pin.sym} 400 20 0 0 {name=l37 sig_type=std_logic lab=xb}
C {lab_pin.sym} 440 -10 0 1 {name=l38 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 440 20 0 1 {name=l39 sig_type=std_logic lab=vdd25}
T {ML5 xa is the inverse of xb} 380 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 20 0 0 {name=ML6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -10 0 1 {name=l40 sig_type=std_logic lab=xa}
C {lab_pin.sym} 820 20 0 0 {name=l41 sig_type=std_logic lab=xb}
C {lab_pin.sym} 860 50 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 20 0 1 {name=l43 sig_type=std_logic lab=vss}
T {ML6 inverter} 800 65 0 0 0.18 0.18 {}
T {------------ PTAT core, 2.5 V ------------} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 290 0 1 {name=l44 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 320 0 0 {name=l45 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 350 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l47 sig_type=std_logic lab=vss}
T {Q1 unit emitter of the delta-Vbe pair} -40 365 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 420 320 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 440 290 0 1 {name=l48 sig_type=std_logic lab=c2}
C {lab_pin.sym} 400 320 0 0 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 350 0 1 {name=l50 sig_type=std_logic lab=e2}
C {lab_pin.sym} 440 320 0 1 {name=l51 sig_type=std_logic lab=vss}
T {Q2 8 emitters, delta-Vbe = Vt ln 8 = 54 mV} 380 365 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=R1 w=1u l=8.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 290 0 0 {name=l52 sig_type=std_logic lab=e2}
C {lab_pin.sym} 840 350 0 0 {name=l53 sig_type=std_logic lab=vss}
T {R1 sets 25 uA core current, rppd} 800 365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=MC1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1240 320 0 0 {name=l55 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1280 350 0 1 {name=l56 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1280 320 0 1 {name=l57 sig_type=std_logic lab=vss}
T {MC1 cascode holds Q2 Vce near 0.6 V, and under 0.1 V when off} 1220 365 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 1680 320 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1700 290 0 1 {name=l58 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1660 320 0 0 {name=l59 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1700 350 0 1 {name=l60 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1700 320 0 1 {name=l61 sig_type=std_logic lab=vss}
T {Q4 lifts d1 to 2 Vbe to bias MC1} 1640 365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MP1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l62 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 540 0 0 {name=l63 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 510 0 1 {name=l64 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 20 540 0 1 {name=l65 sig_type=std_logic lab=vdd25}
T {MP1 mirror, drain near Vsg of MP2 for matching} -40 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 540 0 0 {name=MP2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l66 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 540 0 0 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 510 0 1 {name=l68 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 440 540 0 1 {name=l69 sig_type=std_logic lab=vdd25}
T {MP2 mirror diode, Vsg near 1.1 V} 380 585 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 540 0 0 {name=RP1 w=0.5u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 510 0 0 {name=l70 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 840 570 0 0 {name=l71 sig_type=std_logic lab=sp1}
T {RP1 0.2 V degeneration, matching and noise} 800 585 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 540 0 0 {name=RP2 w=0.5u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 510 0 0 {name=l72 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1260 570 0 0 {name=l73 sig_type=std_logic lab=sp2}
T {RP2 0.2 V degeneration} 1220 585 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 540 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 510 0 0 {name=l74 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1680 570 0 0 {name=l75 sig_type=std_logic lab=pg}
T {C1 2 pF, filters core noise on the tails} 1640 585 0 0 0.18 0.18 {}
T {------------ PTAT start-up and enable ------------} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MS1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l76 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 840 0 0 {name=l77 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 810 0 1 {name=l78 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 20 840 0 1 {name=l79 sig_type=std_logic lab=vdd25}
T {MS1 senses core current, about 2 uA} -40 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 840 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l80 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 840 0 0 {name=l81 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 870 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 840 0 1 {name=l83 sig_type=std_logic lab=vss}
T {MS2 sense diode} 380 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 840 0 0 {name=MS3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l84 sig_type=std_logic lab=su}
C {lab_pin.sym} 820 840 0 0 {name=l85 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 870 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 840 0 1 {name=l87 sig_type=std_logic lab=vss}
T {MS3 pulls su low once the core runs} 800 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 840 0 0 {name=MS4 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l88 sig_type=std_logic lab=su}
C {lab_pin.sym} 1240 840 0 0 {name=l89 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1280 810 0 1 {name=l90 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1280 840 0 1 {name=l91 sig_type=std_logic lab=vdd25}
T {MS4 weak pull-up, under 1 uA} 1220 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 840 0 0 {name=MS5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l92 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1660 840 0 0 {name=l93 sig_type=std_logic lab=su}
C {lab_pin.sym} 1700 870 0 1 {name=l94 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1700 840 0 1 {name=l95 sig_type=std_logic lab=vss}
T {MS5 injects into d1 so MC1 is on before Q2 conducts} 1640 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1060 0 0 {name=MD1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l96 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 1060 0 0 {name=l97 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 1030 0 1 {name=l98 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 20 1060 0 1 {name=l99 sig_type=std_logic lab=vdd25}
T {MD1 disable, pulls mirror gates to vdd25} -40 1105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1060 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l100 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 1060 0 0 {name=l101 sig_type=std_logic lab=xa}
C {lab_pin.sym} 440 1090 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1060 0 1 {name=l103 sig_type=std_logic lab=vss}
T {MD2 disable, clamps core bases} 380 1105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1060 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=l104 sig_type=std_logic lab=su}
C {lab_pin.sym} 820 1060 0 0 {name=l105 sig_type=std_logic lab=xa}
C {lab_pin.sym} 860 1090 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1060 0 1 {name=l107 sig_type=std_logic lab=vss}
T {MD3 disable, keeps start-up off} 800 1105 0 0 0.18 0.18 {}
T {------------ PTAT outputs ------------} 0 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1360 0 0 {name=MO1 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l108 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} -20 1360 0 0 {name=l109 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1330 0 1 {name=l110 sig_type=std_logic lab=so1}
C {lab_pin.sym} 20 1360 0 1 {name=l111 sig_type=std_logic lab=vdd25}
T {MO1 4 x MP2, 100 uA} -40 1405 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1360 0 0 {name=MO2 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1390 0 1 {name=l112 sig_type=std_logic lab=ib_div1}
C {lab_pin.sym} 400 1360 0 0 {name=l113 sig_type=std_logic lab=pg}
C {lab_pin.sym} 440 1330 0 1 {name=l114 sig_type=std_logic lab=so2}
C {lab_pin.sym} 440 1360 0 1 {name=l115 sig_type=std_logic lab=vdd25}
T {MO2 4 x MP2, 100 uA} 380 1405 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1360 0 0 {name=MO3 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1390 0 1 {name=l116 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 820 1360 0 0 {name=l117 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 1330 0 1 {name=l118 sig_type=std_logic lab=so3}
C {lab_pin.sym} 860 1360 0 1 {name=l119 sig_type=std_logic lab=vdd25}
T {MO3 4 x MP2, 100 uA} 800 1405 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1360 0 0 {name=MO4 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1390 0 1 {name=l120 sig_type=std_logic lab=ib_drvi}
C {lab_pin.sym} 1240 1360 0 0 {name=l121 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 1330 0 1 {name=l122 sig_type=std_logic lab=so4}
C {lab_pin.sym} 1280 1360 0 1 {name=l123 sig_type=std_logic lab=vdd25}
T {MO4 4 x MP2, 100 uA} 1220 1405 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1360 0 0 {name=MO5 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1390 0 1 {name=l124 sig_type=std_logic lab=ib_drvq}
C {lab_pin.sym} 1660 1360 0 0 {name=l125 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 1330 0 1 {name=l126 sig_type=std_logic lab=so5}
C {lab_pin.sym} 1700 1360 0 1 {name=l127 sig_type=std_logic lab=vdd25}
T {MO5 4 x MP2, 100 uA} 1640 1405 0 0 0.18 0.18 {}
T {------------ PTAT output degeneration ------------} 0 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1660 0 0 {name=RO1 w=2u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1630 0 0 {name=l128 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 1690 0 0 {name=l129 sig_type=std_logic lab=so1}
T {RO1 2 kohm, quarter of RP2} -40 1705 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 1660 0 0 {name=RO2 w=2u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1630 0 0 {name=l130 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 420 1690 0 0 {name=l131 sig_type=std_logic lab=so2}
T {RO2 2 kohm, quarter of RP2} 380 1705 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 1660 0 0 {name=RO3 w=2u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1630 0 0 {name=l132 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 840 1690 0 0 {name=l133 sig_type=std_logic lab=so3}
T {RO3 2 kohm, quarter of RP2} 800 1705 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 1660 0 0 {name=RO4 w=2u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1630 0 0 {name=l134 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1260 1690 0 0 {name=l135 sig_type=std_logic lab=so4}
T {RO4 2 kohm, quarter of RP2} 1220 1705 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1680 1660 0 0 {name=RO5 w=2u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1630 0 0 {name=l136 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1680 1690 0 0 {name=l137 sig_type=std_logic lab=so5}
T {RO5 2 kohm, quarter of RP2} 1640 1705 0 0 0.18 0.18 {}
T {------------ constant-gm core, 1.2 V ------------} 0 1860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l138 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 1960 0 0 {name=l139 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1990 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1960 0 1 {name=l141 sig_type=std_logic lab=vss}
T {M1 unit NMOS of the beta multiplier} -40 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1960 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1930 0 1 {name=l142 sig_type=std_logic lab=pc}
C {lab_pin.sym} 400 1960 0 0 {name=l143 sig_type=std_logic lab=ng}
C {lab_pin.sym} 440 1990 0 1 {name=l144 sig_type=std_logic lab=sc}
C {lab_pin.sym} 440 1960 0 1 {name=l145 sig_type=std_logic lab=vss}
T {M2 K = 4, so gm of M1 is 1/R2} 380 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 1960 0 0 {name=R2 w=1u l=20.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1930 0 0 {name=l146 sig_type=std_logic lab=sc}
C {lab_pin.sym} 840 1990 0 0 {name=l147 sig_type=std_logic lab=vss}
T {R2 sets gm and 25 uA, rppd} 800 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1960 0 0 {name=MP3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1990 0 1 {name=l148 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1240 1960 0 0 {name=l149 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1280 1930 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1960 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {MP3 mirror diode} 1220 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1960 0 0 {name=MP4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1990 0 1 {name=l152 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1660 1960 0 0 {name=l153 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1700 1930 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1960 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {MP4 mirror, same L as outputs} 1640 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2180 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2150 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2210 0 0 {name=l157 sig_type=std_logic lab=pc}
T {C2 1 pF, filters mirror gate} -40 2225 0 0 0.18 0.18 {}
T {------------ constant-gm start-up and enable ------------} 0 2380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2480 0 0 {name=MS6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l158 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 2480 0 0 {name=l159 sig_type=std_logic lab=suc}
C {lab_pin.sym} 20 2510 0 1 {name=l160 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 2480 0 1 {name=l161 sig_type=std_logic lab=vss}
T {MS6 injects start current} -40 2525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2480 0 0 {name=MS7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2510 0 1 {name=l162 sig_type=std_logic lab=suc}
C {lab_pin.sym} 400 2480 0 0 {name=l163 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 2450 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2480 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {MS7 weak pull-up} 380 2525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2480 0 0 {name=MS8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2450 0 1 {name=l166 sig_type=std_logic lab=suc}
C {lab_pin.sym} 820 2480 0 0 {name=l167 sig_type=std_logic lab=ng}
C {lab_pin.sym} 860 2510 0 1 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2480 0 1 {name=l169 sig_type=std_logic lab=vss}
T {MS8 pulls suc low once the core runs} 800 2525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2480 0 0 {name=MS9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2450 0 1 {name=l170 sig_type=std_logic lab=suc}
C {lab_pin.sym} 1240 2480 0 0 {name=l171 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 2510 0 1 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2480 0 1 {name=l173 sig_type=std_logic lab=vss}
T {MS9 disable} 1220 2525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2480 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2510 0 1 {name=l174 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1660 2480 0 0 {name=l175 sig_type=std_logic lab=en}
C {lab_pin.sym} 1700 2450 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2480 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {MD4 disable, mirror gates to vdd} 1640 2525 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l178 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 2700 0 0 {name=l179 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2730 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l181 sig_type=std_logic lab=vss}
T {MD5 disable, core gate to vss} -40 2745 0 0 0.18 0.18 {}
T {------------ constant-gm outputs and wire load ------------} 0 2900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MO6 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l182 sig_type=std_logic lab=ib_sspd}
C {lab_pin.sym} -20 3000 0 0 {name=l183 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 2970 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {MO6 2 x MP3, 50 uA} -40 3045 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3000 0 0 {name=MO7 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3030 0 1 {name=l186 sig_type=std_logic lab=ib_dz}
C {lab_pin.sym} 400 3000 0 0 {name=l187 sig_type=std_logic lab=pc}
C {lab_pin.sym} 440 2970 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3000 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {MO7 2 x MP3, 50 uA} 380 3045 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 3000 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 840 2970 0 0 {name=l190 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 840 3030 0 0 {name=l191 sig_type=std_logic lab=vss}
T {C3 route to the VCO} 800 3045 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3000 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1260 2970 0 0 {name=l192 sig_type=std_logic lab=ib_div1}
C {lab_pin.sym} 1260 3030 0 0 {name=l193 sig_type=std_logic lab=vss}
T {C4 route to divider 1} 1220 3045 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1680 3000 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1680 2970 0 0 {name=l194 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 1680 3030 0 0 {name=l195 sig_type=std_logic lab=vss}
T {C5 route to divider 2} 1640 3045 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 3220 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 3190 0 0 {name=l196 sig_type=std_logic lab=ib_drvi}
C {lab_pin.sym} 0 3250 0 0 {name=l197 sig_type=std_logic lab=vss}
T {C6 route to driver I} -40 3265 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 3220 0 0 {name=C7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 420 3190 0 0 {name=l198 sig_type=std_logic lab=ib_drvq}
C {lab_pin.sym} 420 3250 0 0 {name=l199 sig_type=std_logic lab=vss}
T {C7 route to driver Q} 380 3265 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 3220 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 840 3190 0 0 {name=l200 sig_type=std_logic lab=ib_sspd}
C {lab_pin.sym} 840 3250 0 0 {name=l201 sig_type=std_logic lab=vss}
T {C8 route to the sampler pump} 800 3265 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1260 3220 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1260 3190 0 0 {name=l202 sig_type=std_logic lab=ib_dz}
C {lab_pin.sym} 1260 3250 0 0 {name=l203 sig_type=std_logic lab=vss}
T {C9 route to the helper pump} 1220 3265 0 0 0.18 0.18 {}

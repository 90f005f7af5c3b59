v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vtmon.sch  Vtune window comparators
============================================================} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vtune}
C {lab_pin.sym} -300 0 0 0 {name=l1 sig_type=std_logic lab=vtune}
C {ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {lab_pin.sym} -300 40 0 0 {name=l2 sig_type=std_logic lab=en}
C {opin.sym} -300 80 0 0 {name=p3 lab=low}
C {lab_pin.sym} -300 80 0 0 {name=l3 sig_type=std_logic lab=low}
C {opin.sym} -300 120 0 0 {name=p4 lab=high}
C {lab_pin.sym} -300 120 0 0 {name=l4 sig_type=std_logic lab=high}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} -300 160 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -300 200 0 0 {name=l6 sig_type=std_logic lab=vss}
T {------------ enable and bias ------------} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=ME1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {ME1 enable inverter} -40 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -200 0 0 {name=ME2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 400 -200 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 -170 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {ME2 enable inverter} 380 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l15 sig_type=std_logic lab=rt}
C {lab_pin.sym} 820 -200 0 0 {name=l16 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {MB1 bias switch} 800 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1260 -200 0 0 {name=RB w=0.5u l=290u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -230 0 0 {name=l19 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1260 -170 0 0 {name=l20 sig_type=std_logic lab=nb}
T {RB 150 kohm, about 5 uA bias} 1220 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -200 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 1 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1660 -200 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MB2 bias diode} 1640 -155 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l25 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 20 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MB3 off clamp} -40 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 20 0 0 {name=MB4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -10 0 1 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 20 0 0 {name=l30 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 50 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 20 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MB4 feeds PMOS bias} 380 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 20 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 50 0 1 {name=l33 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 20 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 -10 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 20 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {MB5 PMOS bias diode} 800 65 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 20 0 0 {name=MB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 50 0 1 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1240 20 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 -10 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 20 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {MB6 off clamp} 1220 65 0 0 0.18 0.18 {}
T {------------ threshold ladder ------------} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RL1 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 350 0 0 {name=l42 sig_type=std_logic lab=rh}
T {RL1 top 5 of 24 units} -40 365 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 420 320 0 0 {name=RL2 w=0.5u l=163u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 290 0 0 {name=l43 sig_type=std_logic lab=rh}
C {lab_pin.sym} 420 350 0 0 {name=l44 sig_type=std_logic lab=rl}
T {RL2 middle 14 of 24 units} 380 365 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=RL3 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 290 0 0 {name=l45 sig_type=std_logic lab=rl}
C {lab_pin.sym} 840 350 0 0 {name=l46 sig_type=std_logic lab=lb}
T {RL3 bottom 5 of 24 units} 800 365 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l47 sig_type=std_logic lab=lb}
C {lab_pin.sym} 1240 320 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 350 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 320 0 1 {name=l50 sig_type=std_logic lab=vss}
T {MS1 ladder switch, no ladder current when off} 1220 365 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l51 sig_type=std_logic lab=rh}
C {lab_pin.sym} 1680 350 0 0 {name=l52 sig_type=std_logic lab=vss}
T {C1 0.5 pF holds the tap against kickback} 1640 365 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 510 0 0 {name=l53 sig_type=std_logic lab=rl}
C {lab_pin.sym} 0 570 0 0 {name=l54 sig_type=std_logic lab=vss}
T {C2 0.5 pF holds the tap against kickback} -40 585 0 0 0.18 0.18 {}
T {------------ high comparator, NMOS pair ------------} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l55 sig_type=std_logic lab=dh}
C {lab_pin.sym} -20 840 0 0 {name=l56 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 870 0 1 {name=l57 sig_type=std_logic lab=th}
C {lab_pin.sym} 20 840 0 1 {name=l58 sig_type=std_logic lab=vss}
T {MH1 input, diode side keeps vtune kickback low} -40 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=MH2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l59 sig_type=std_logic lab=oh}
C {lab_pin.sym} 400 840 0 0 {name=l60 sig_type=std_logic lab=rh}
C {lab_pin.sym} 440 870 0 1 {name=l61 sig_type=std_logic lab=th}
C {lab_pin.sym} 440 840 0 1 {name=l62 sig_type=std_logic lab=vss}
T {MH2 reference input} 380 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 840 0 0 {name=MH3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l63 sig_type=std_logic lab=dh}
C {lab_pin.sym} 820 840 0 0 {name=l64 sig_type=std_logic lab=dh}
C {lab_pin.sym} 860 810 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 840 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {MH3 mirror load} 800 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=MH4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l67 sig_type=std_logic lab=oh}
C {lab_pin.sym} 1240 840 0 0 {name=l68 sig_type=std_logic lab=dh}
C {lab_pin.sym} 1280 810 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 840 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {MH4 mirror load} 1220 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 0 0 {name=MH5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l71 sig_type=std_logic lab=th}
C {lab_pin.sym} 1660 840 0 0 {name=l72 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 870 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 840 0 1 {name=l74 sig_type=std_logic lab=vss}
T {MH5 tail, 1 x bias} 1640 885 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MH6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l75 sig_type=std_logic lab=oh}
C {lab_pin.sym} -20 1060 0 0 {name=l76 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1030 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1060 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {MH6 holds oh high when off} -40 1105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1060 0 0 {name=MH7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1090 0 1 {name=l79 sig_type=std_logic lab=ohb}
C {lab_pin.sym} 400 1060 0 0 {name=l80 sig_type=std_logic lab=oh}
C {lab_pin.sym} 440 1030 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1060 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {MH7 2 x MH4, trips exactly at pair balance} 380 1105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1060 0 0 {name=MH8 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=l83 sig_type=std_logic lab=ohb}
C {lab_pin.sym} 820 1060 0 0 {name=l84 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 1090 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1060 0 1 {name=l86 sig_type=std_logic lab=vss}
T {MH8 second-stage sink, 1 x bias} 800 1105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1060 0 0 {name=MH13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=l87 sig_type=std_logic lab=ohb}
C {lab_pin.sym} 1240 1060 0 0 {name=l88 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 1090 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1060 0 1 {name=l90 sig_type=std_logic lab=vss}
T {MH13 holds ohb low when off} 1220 1105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1060 0 0 {name=MH9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 1 {name=l91 sig_type=std_logic lab=nh}
C {lab_pin.sym} 1660 1060 0 0 {name=l92 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 1030 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1060 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {MH9 NOR} 1640 1105 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MH10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l95 sig_type=std_logic lab=high}
C {lab_pin.sym} -20 1280 0 0 {name=l96 sig_type=std_logic lab=ohb}
C {lab_pin.sym} 20 1250 0 1 {name=l97 sig_type=std_logic lab=nh}
C {lab_pin.sym} 20 1280 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {MH10 NOR} -40 1325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=MH11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 1 {name=l99 sig_type=std_logic lab=high}
C {lab_pin.sym} 400 1280 0 0 {name=l100 sig_type=std_logic lab=ohb}
C {lab_pin.sym} 440 1310 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1280 0 1 {name=l102 sig_type=std_logic lab=vss}
T {MH11 NOR} 380 1325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1280 0 0 {name=MH12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 1 {name=l103 sig_type=std_logic lab=high}
C {lab_pin.sym} 820 1280 0 0 {name=l104 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 1310 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1280 0 1 {name=l106 sig_type=std_logic lab=vss}
T {MH12 NOR} 800 1325 0 0 0.18 0.18 {}
T {------------ low comparator, PMOS pair ------------} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1580 0 0 {name=ML1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 0 1 {name=l107 sig_type=std_logic lab=dl}
C {lab_pin.sym} -20 1580 0 0 {name=l108 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 1550 0 1 {name=l109 sig_type=std_logic lab=tl}
C {lab_pin.sym} 20 1580 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {ML1 input, diode side keeps vtune kickback low} -40 1625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1580 0 0 {name=ML2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1610 0 1 {name=l111 sig_type=std_logic lab=ol}
C {lab_pin.sym} 400 1580 0 0 {name=l112 sig_type=std_logic lab=rl}
C {lab_pin.sym} 440 1550 0 1 {name=l113 sig_type=std_logic lab=tl}
C {lab_pin.sym} 440 1580 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {ML2 reference input} 380 1625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1580 0 0 {name=ML3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1550 0 1 {name=l115 sig_type=std_logic lab=dl}
C {lab_pin.sym} 820 1580 0 0 {name=l116 sig_type=std_logic lab=dl}
C {lab_pin.sym} 860 1610 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1580 0 1 {name=l118 sig_type=std_logic lab=vss}
T {ML3 mirror load} 800 1625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1580 0 0 {name=ML4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1550 0 1 {name=l119 sig_type=std_logic lab=ol}
C {lab_pin.sym} 1240 1580 0 0 {name=l120 sig_type=std_logic lab=dl}
C {lab_pin.sym} 1280 1610 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1580 0 1 {name=l122 sig_type=std_logic lab=vss}
T {ML4 mirror load} 1220 1625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1580 0 0 {name=ML5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1610 0 1 {name=l123 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1660 1580 0 0 {name=l124 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 1550 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1580 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {ML5 tail, 1 x bias} 1640 1625 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=ML6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l127 sig_type=std_logic lab=ol}
C {lab_pin.sym} -20 1800 0 0 {name=l128 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1830 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l130 sig_type=std_logic lab=vss}
T {ML6 holds ol low when off} -40 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1800 0 0 {name=ML7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l131 sig_type=std_logic lab=olb}
C {lab_pin.sym} 400 1800 0 0 {name=l132 sig_type=std_logic lab=ol}
C {lab_pin.sym} 440 1830 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1800 0 1 {name=l134 sig_type=std_logic lab=vss}
T {ML7 2 x ML4, trips exactly at pair balance} 380 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=ML8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1830 0 1 {name=l135 sig_type=std_logic lab=olb}
C {lab_pin.sym} 820 1800 0 0 {name=l136 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 1770 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1800 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {ML8 second-stage source, 1 x bias} 800 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1800 0 0 {name=ML15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 1 {name=l139 sig_type=std_logic lab=olb}
C {lab_pin.sym} 1240 1800 0 0 {name=l140 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 1830 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1800 0 1 {name=l142 sig_type=std_logic lab=vss}
T {ML15 holds olb low when off} 1220 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1800 0 0 {name=ML9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1830 0 1 {name=l143 sig_type=std_logic lab=ol2}
C {lab_pin.sym} 1660 1800 0 0 {name=l144 sig_type=std_logic lab=olb}
C {lab_pin.sym} 1700 1770 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1800 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {ML9 restores polarity} 1640 1845 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=ML10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l147 sig_type=std_logic lab=ol2}
C {lab_pin.sym} -20 2020 0 0 {name=l148 sig_type=std_logic lab=olb}
C {lab_pin.sym} 20 2050 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2020 0 1 {name=l150 sig_type=std_logic lab=vss}
T {ML10 restores polarity} -40 2065 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2020 0 0 {name=ML11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l151 sig_type=std_logic lab=nl}
C {lab_pin.sym} 400 2020 0 0 {name=l152 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 1990 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2020 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {ML11 NOR} 380 2065 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2020 0 0 {name=ML12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l155 sig_type=std_logic lab=low}
C {lab_pin.sym} 820 2020 0 0 {name=l156 sig_type=std_logic lab=ol2}
C {lab_pin.sym} 860 1990 0 1 {name=l157 sig_type=std_logic lab=nl}
C {lab_pin.sym} 860 2020 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {ML12 NOR} 800 2065 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2020 0 0 {name=ML13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1990 0 1 {name=l159 sig_type=std_logic lab=low}
C {lab_pin.sym} 1240 2020 0 0 {name=l160 sig_type=std_logic lab=ol2}
C {lab_pin.sym} 1280 2050 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2020 0 1 {name=l162 sig_type=std_logic lab=vss}
T {ML13 NOR} 1220 2065 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2020 0 0 {name=ML14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1990 0 1 {name=l163 sig_type=std_logic lab=low}
C {lab_pin.sym} 1660 2020 0 0 {name=l164 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 2050 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2020 0 1 {name=l166 sig_type=std_logic lab=vss}
T {ML14 NOR} 1640 2065 0 0 0.18 0.18 {}
T {------------ wire load ------------} 0 2220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2320 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2290 0 0 {name=l167 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 0 2350 0 0 {name=l168 sig_type=std_logic lab=vss}
T {C3 tap on the filter node} -40 2365 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 420 2320 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 2290 0 0 {name=l169 sig_type=std_logic lab=low}
C {lab_pin.sym} 420 2350 0 0 {name=l170 sig_type=std_logic lab=vss}
T {C4 route to the logic} 380 2365 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 840 2320 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 2290 0 0 {name=l171 sig_type=std_logic lab=high}
C {lab_pin.sym} 840 2350 0 0 {name=l172 sig_type=std_logic lab=vss}
T {C5 route to the logic} 800 2365 0 0 0.18 0.18 {}

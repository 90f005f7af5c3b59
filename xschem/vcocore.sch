v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vcocore.sch  npn LC oscillator core with band and varactor tuning
========================================================} -40 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=tankp}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=tankn}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=b0}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} 0 -180 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} 0 -160 0 0 {name=p8 lab=ibias}
C {devices/ipin.sym} 0 -140 0 0 {name=p9 lab=en}
C {devices/iopin.sym} 0 -120 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 0 -100 0 0 {name=p11 lab=vdd25}
C {devices/iopin.sym} 0 -80 0 0 {name=p12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l1 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 sig_type=std_logic lab=basep}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=4 keeps peak current density below high injection} 260 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 560 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 580 -230 0 1 {name=l5 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=basen}
C {devices/lab_pin.sym} 580 -170 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matched to Q1} 520 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 -200 0 0 {name=C1 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l9 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l10 sig_type=std_logic lab=basep}
T {coupling well above the base capacitance} 780 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -200 0 0 {name=C2 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l11 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l12 sig_type=std_logic lab=basen}
T {matched to C1} 1040 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1340 -200 0 0 {name=R1 w=1u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 -230 0 1 {name=l13 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1340 -170 0 1 {name=l14 sig_type=std_logic lab=basep}
T {base feed well above the tank resistance} 1300 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=R2 w=1u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l15 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=l16 sig_type=std_logic lab=basen}
T {matched to R1} 1560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1860 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1880 -230 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1880 -170 0 1 {name=l19 sig_type=std_logic lab=emref}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {mirror reference for the 100 uA input} 1820 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 -200 0 0 {name=R3 w=1u l=7.47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l21 sig_type=std_logic lab=emref}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l22 sig_type=std_logic lab=vss}
T {degeneration sets the mirror ratio} 2080 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2380 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2360 -200 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l25 sig_type=std_logic lab=emtail}
C {devices/lab_pin.sym} 2400 -200 0 1 {name=l26 sig_type=std_logic lab=vss}
T {tail near 4 mA from the 100 uA reference} 2340 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 -200 0 0 {name=R4 w=20u l=2.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 -230 0 1 {name=l27 sig_type=std_logic lab=emtail}
C {devices/lab_pin.sym} 2640 -170 0 1 {name=l28 sig_type=std_logic lab=vss}
T {degeneration scaled by the mirror ratio} 2600 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l29 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l30 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l31 sig_type=std_logic lab=vbleg}
C {devices/lab_pin.sym} 320 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {diode makes the leg current nearly corner-independent} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R5 w=1u l=48.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l33 sig_type=std_logic lab=vbleg}
C {devices/lab_pin.sym} 560 30 0 1 {name=l34 sig_type=std_logic lab=vss}
T {sets about 100 uA in the base bias leg} 520 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R6 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l35 sig_type=std_logic lab=vdd25}
C {devices/lab_pin.sym} 820 30 0 1 {name=l36 sig_type=std_logic lab=vb}
T {drop sets the bases below the collectors} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l37 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l38 sig_type=std_logic lab=vdd25}
T {holds vb to the collector supply} 1040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 30 0 1 {name=l39 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l40 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1360 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {inverter for the shunt gate} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l43 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l44 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l46 sig_type=std_logic lab=vss}
T {inverter for the shunt gate} 1560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 1 {name=l47 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l48 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1880 30 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l50 sig_type=std_logic lab=vss}
T {sinks the full ibias in standby} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 0 0 0 {name=C10 model=cap_cmim w=5.07u l=5.07u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l51 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l52 sig_type=std_logic lab=xp0}
T {bit 0, 1 LSB trimmed for equal steps} 2080 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 0 0 0 {name=C11 model=cap_cmim w=5.07u l=5.07u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -30 0 1 {name=l53 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2380 30 0 1 {name=l54 sig_type=std_logic lab=xn0}
T {bit 0, 1 LSB trimmed for equal steps} 2340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 0 0 0 {name=M10 w=11.8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 -30 0 1 {name=l55 sig_type=std_logic lab=xp0}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2660 30 0 1 {name=l57 sig_type=std_logic lab=xn0}
C {devices/lab_pin.sym} 2660 0 0 1 {name=l58 sig_type=std_logic lab=vss}
T {series switch scaled with the capacitor} 2600 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M11 w=1.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l59 sig_type=std_logic lab=xp0}
C {devices/lab_pin.sym} 280 200 0 0 {name=l60 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l62 sig_type=std_logic lab=vss}
T {pull-down sets the switch source low} 260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=M12 w=1.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 170 0 1 {name=l63 sig_type=std_logic lab=xn0}
C {devices/lab_pin.sym} 540 200 0 0 {name=l64 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 580 230 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {pull-down sets the switch source low} 520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 200 0 0 {name=R10 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l67 sig_type=std_logic lab=xp0}
C {devices/lab_pin.sym} 820 230 0 1 {name=l68 sig_type=std_logic lab=vga}
T {holds the open switch at mid supply} 780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=R11 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 170 0 1 {name=l69 sig_type=std_logic lab=xn0}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l70 sig_type=std_logic lab=vga}
T {holds the open switch at mid supply} 1040 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 200 0 0 {name=C12 model=cap_cmim w=7.06u l=7.06u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 1 {name=l71 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l72 sig_type=std_logic lab=xp1}
T {bit 1, 2 LSB trimmed for equal steps} 1300 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C13 model=cap_cmim w=7.06u l=7.06u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l73 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l74 sig_type=std_logic lab=xn1}
T {bit 1, 2 LSB trimmed for equal steps} 1560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 200 0 0 {name=M14 w=23.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 170 0 1 {name=l75 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l76 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1880 230 0 1 {name=l77 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 1880 200 0 1 {name=l78 sig_type=std_logic lab=vss}
T {series switch scaled with the capacitor} 1820 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=M15 w=2.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 1 {name=l79 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l80 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2140 230 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l82 sig_type=std_logic lab=vss}
T {pull-down sets the switch source low} 2080 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 200 0 0 {name=M16 w=2.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l83 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l84 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 200 0 1 {name=l86 sig_type=std_logic lab=vss}
T {pull-down sets the switch source low} 2340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 200 0 0 {name=R12 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 170 0 1 {name=l87 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 2640 230 0 1 {name=l88 sig_type=std_logic lab=vga}
T {holds the open switch at mid supply} 2600 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=R13 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 370 0 1 {name=l89 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 300 430 0 1 {name=l90 sig_type=std_logic lab=vga}
T {holds the open switch at mid supply} 260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=C14 model=cap_cmim w=9.88u l=9.88u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 370 0 1 {name=l91 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 560 430 0 1 {name=l92 sig_type=std_logic lab=xp2}
T {bit 2, 4 LSB trimmed for equal steps} 520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 400 0 0 {name=C15 model=cap_cmim w=9.88u l=9.88u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l93 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 820 430 0 1 {name=l94 sig_type=std_logic lab=xn2}
T {bit 2, 4 LSB trimmed for equal steps} 780 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 400 0 0 {name=M18 w=47.2u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l95 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l96 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l97 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1100 400 0 1 {name=l98 sig_type=std_logic lab=vss}
T {series switch scaled with the capacitor} 1040 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 400 0 0 {name=M19 w=5.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 370 0 1 {name=l99 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l100 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1360 430 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l102 sig_type=std_logic lab=vss}
T {pull-down sets the switch source low} 1300 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M20 w=5.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l103 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l104 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l106 sig_type=std_logic lab=vss}
T {pull-down sets the switch source low} 1560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1860 400 0 0 {name=R14 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1860 370 0 1 {name=l107 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1860 430 0 1 {name=l108 sig_type=std_logic lab=vga}
T {holds the open switch at mid supply} 1820 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 400 0 0 {name=R15 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l109 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l110 sig_type=std_logic lab=vga}
T {holds the open switch at mid supply} 2080 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 400 0 0 {name=C16 model=cap_cmim w=13.9u l=13.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 370 0 1 {name=l111 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2380 430 0 1 {name=l112 sig_type=std_logic lab=xp3}
T {bit 3, 8 LSB trimmed for equal steps} 2340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2640 400 0 0 {name=C17 model=cap_cmim w=13.9u l=13.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 370 0 1 {name=l113 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2640 430 0 1 {name=l114 sig_type=std_logic lab=xn3}
T {bit 3, 8 LSB trimmed for equal steps} 2600 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M22 w=94.4u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l115 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 280 600 0 0 {name=l116 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 320 630 0 1 {name=l117 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} 320 600 0 1 {name=l118 sig_type=std_logic lab=vss}
T {series switch scaled with the capacitor} 260 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=M23 w=11.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 1 {name=l119 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 540 600 0 0 {name=l120 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 580 630 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 600 0 1 {name=l122 sig_type=std_logic lab=vss}
T {pull-down sets the switch source low} 520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 600 0 0 {name=M24 w=11.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 1 {name=l123 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} 800 600 0 0 {name=l124 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 840 630 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 600 0 1 {name=l126 sig_type=std_logic lab=vss}
T {pull-down sets the switch source low} 780 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 600 0 0 {name=R16 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 570 0 1 {name=l127 sig_type=std_logic lab=xp3}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l128 sig_type=std_logic lab=vga}
T {holds the open switch at mid supply} 1040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1340 600 0 0 {name=R17 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1340 570 0 1 {name=l129 sig_type=std_logic lab=xn3}
C {devices/lab_pin.sym} 1340 630 0 1 {name=l130 sig_type=std_logic lab=vga}
T {holds the open switch at mid supply} 1300 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C30 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l131 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l132 sig_type=std_logic lab=gap}
T {coupling limits the gate swing} 1560 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 600 0 0 {name=C31 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 570 0 1 {name=l133 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1860 630 0 1 {name=l134 sig_type=std_logic lab=gan}
T {coupling limits the gate swing} 1820 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2120 600 0 0 {name=M30 w=25u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 2140 570 0 1 {name=l135 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l136 sig_type=std_logic lab=gap}
C {devices/lab_pin.sym} 2140 630 0 1 {name=l137 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2140 600 0 1 {name=l138 sig_type=std_logic lab=vss}
T {varactor section, its own gate bias} 2080 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2380 600 0 0 {name=M31 w=25u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l139 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2360 600 0 0 {name=l140 sig_type=std_logic lab=gan}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l141 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 2400 600 0 1 {name=l142 sig_type=std_logic lab=vss}
T {varactor section, its own gate bias} 2340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 600 0 0 {name=R30 w=0.5u l=5.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 570 0 1 {name=l143 sig_type=std_logic lab=gap}
C {devices/lab_pin.sym} 2640 630 0 1 {name=l144 sig_type=std_logic lab=vga}
T {gate bias} 2600 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=R31 w=0.5u l=5.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 770 0 1 {name=l145 sig_type=std_logic lab=gan}
C {devices/lab_pin.sym} 300 830 0 1 {name=l146 sig_type=std_logic lab=vga}
T {gate bias} 260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 800 0 0 {name=C60 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 770 0 1 {name=l147 sig_type=std_logic lab=gap}
C {devices/lab_pin.sym} 560 830 0 1 {name=l148 sig_type=std_logic lab=vss}
T {divider holds the gate peak below 1.32 V} 520 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 800 0 0 {name=C61 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l149 sig_type=std_logic lab=gan}
C {devices/lab_pin.sym} 820 830 0 1 {name=l150 sig_type=std_logic lab=vss}
T {divider holds the gate peak below 1.32 V} 780 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 800 0 0 {name=C32 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l151 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1080 830 0 1 {name=l152 sig_type=std_logic lab=gbp}
T {coupling limits the gate swing} 1040 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 800 0 0 {name=C33 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 770 0 1 {name=l153 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1340 830 0 1 {name=l154 sig_type=std_logic lab=gbn}
T {coupling limits the gate swing} 1300 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 800 0 0 {name=M32 w=25u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l155 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l156 sig_type=std_logic lab=gbp}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l157 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l158 sig_type=std_logic lab=vss}
T {varactor section, its own gate bias} 1560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1860 800 0 0 {name=M33 w=25u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 1880 770 0 1 {name=l159 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l160 sig_type=std_logic lab=gbn}
C {devices/lab_pin.sym} 1880 830 0 1 {name=l161 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1880 800 0 1 {name=l162 sig_type=std_logic lab=vss}
T {varactor section, its own gate bias} 1820 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 800 0 0 {name=R32 w=0.5u l=5.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l163 sig_type=std_logic lab=gbp}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l164 sig_type=std_logic lab=vgb}
T {gate bias} 2080 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2380 800 0 0 {name=R33 w=0.5u l=5.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2380 770 0 1 {name=l165 sig_type=std_logic lab=gbn}
C {devices/lab_pin.sym} 2380 830 0 1 {name=l166 sig_type=std_logic lab=vgb}
T {gate bias} 2340 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2640 800 0 0 {name=C62 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 770 0 1 {name=l167 sig_type=std_logic lab=gbp}
C {devices/lab_pin.sym} 2640 830 0 1 {name=l168 sig_type=std_logic lab=vss}
T {divider holds the gate peak below 1.32 V} 2600 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C63 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 1 {name=l169 sig_type=std_logic lab=gbn}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l170 sig_type=std_logic lab=vss}
T {divider holds the gate peak below 1.32 V} 260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1000 0 0 {name=C34 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 970 0 1 {name=l171 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 560 1030 0 1 {name=l172 sig_type=std_logic lab=gcp}
T {coupling limits the gate swing} 520 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1000 0 0 {name=C35 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l173 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l174 sig_type=std_logic lab=gcn}
T {coupling limits the gate swing} 780 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1080 1000 0 0 {name=M34 w=25u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 1100 970 0 1 {name=l175 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l176 sig_type=std_logic lab=gcp}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l177 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1100 1000 0 1 {name=l178 sig_type=std_logic lab=vss}
T {varactor section, its own gate bias} 1040 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1340 1000 0 0 {name=M35 w=25u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmos}
C {devices/lab_pin.sym} 1360 970 0 1 {name=l179 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l180 sig_type=std_logic lab=gcn}
C {devices/lab_pin.sym} 1360 1030 0 1 {name=l181 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1360 1000 0 1 {name=l182 sig_type=std_logic lab=vss}
T {varactor section, its own gate bias} 1300 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=R34 w=0.5u l=5.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l183 sig_type=std_logic lab=gcp}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l184 sig_type=std_logic lab=vgc}
T {gate bias} 1560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1860 1000 0 0 {name=R35 w=0.5u l=5.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1860 970 0 1 {name=l185 sig_type=std_logic lab=gcn}
C {devices/lab_pin.sym} 1860 1030 0 1 {name=l186 sig_type=std_logic lab=vgc}
T {gate bias} 1820 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 1000 0 0 {name=C64 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l187 sig_type=std_logic lab=gcp}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l188 sig_type=std_logic lab=vss}
T {divider holds the gate peak below 1.32 V} 2080 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 1000 0 0 {name=C65 model=cap_cmim w=8.16u l=8.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2380 970 0 1 {name=l189 sig_type=std_logic lab=gcn}
C {devices/lab_pin.sym} 2380 1030 0 1 {name=l190 sig_type=std_logic lab=vss}
T {divider holds the gate peak below 1.32 V} 2340 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2640 1000 0 0 {name=R40 w=0.5u l=7.51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2640 970 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 1030 0 1 {name=l192 sig_type=std_logic lab=vgc}
T {ladder top} 2600 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R41 w=0.5u l=7.51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l193 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l194 sig_type=std_logic lab=vgb}
T {ladder} 260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1200 0 0 {name=R42 w=0.5u l=7.51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 560 1170 0 1 {name=l195 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 560 1230 0 1 {name=l196 sig_type=std_logic lab=vga}
T {ladder} 520 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 1200 0 0 {name=R43 w=0.5u l=23.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l197 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l198 sig_type=std_logic lab=vss}
T {ladder bottom} 780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1200 0 0 {name=C41 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1170 0 1 {name=l199 sig_type=std_logic lab=vga}
C {devices/lab_pin.sym} 1080 1230 0 1 {name=l200 sig_type=std_logic lab=vss}
T {decouples the varactor and bank bias} 1040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 1200 0 0 {name=C42 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 1 {name=l201 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1340 1230 0 1 {name=l202 sig_type=std_logic lab=vss}
T {decouples the varactor bias} 1300 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C43 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l203 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l204 sig_type=std_logic lab=vss}
T {decouples the varactor bias} 1560 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 1200 0 0 {name=C5 model=cap_cmim w=17.1u l=17.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1170 0 1 {name=l205 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1860 1230 0 1 {name=l206 sig_type=std_logic lab=tankn}
T {sets the top band with the coil} 1820 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2120 1200 0 0 {name=C50 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l207 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l208 sig_type=std_logic lab=vss}
T {tank wire load} 2080 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2380 1200 0 0 {name=C51 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2380 1170 0 1 {name=l209 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2380 1230 0 1 {name=l210 sig_type=std_logic lab=vss}
T {tank wire load} 2340 1245 0 0 0.2 0.2 {}

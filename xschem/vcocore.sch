v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
vcocore.sch  npn LC oscillator core with band and varactor tuning
========================================================} -300 -420 0 0 0.5 0.5 {}
T {Cross-coupled pair, tail and base bias} -80 -40 0 0 0.35 0.35 {}
T {Nx=4, peak density below high injection} 330 640 0 0 0.2 0.2 {}
T {Q2 matched to Q1} 330 660 0 0 0.2 0.2 {}
T {R1, R2 far above the tank resistance} 330 680 0 0 0.2 0.2 {}
T {C1, C2 far above the base capacitance} 330 700 0 0 0.2 0.2 {}
T {R6 drop sets the bases below the collectors} 330 720 0 0 0.2 0.2 {}
T {C3 holds vb to the collector supply} 330 740 0 0 0.2 0.2 {}
T {Q6 diode keeps the leg current nearly corner-independent} 330 760 0 0 0.2 0.2 {}
T {R5 sets about 100 uA in the base bias leg} 330 780 0 0 0.2 0.2 {}
T {Q4 tail near 4 mA from the 100 uA reference} 330 800 0 0 0.2 0.2 {}
T {R4 degeneration scaled by the mirror ratio} 330 820 0 0 0.2 0.2 {}
T {Q3 mirror reference for the 100 uA input} 330 840 0 0 0.2 0.2 {}
T {R3 degeneration sets the mirror ratio} 330 860 0 0 0.2 0.2 {}
T {M3 sinks the whole ibias in standby} 330 880 0 0 0.2 0.2 {}
T {M1, M2 minimum inverter for the shunt gate} 330 900 0 0 0.2 0.2 {}
T {C5 sets the top band with the coil} 330 920 0 0 0.2 0.2 {}
T {C50, C51 tank wire load} 330 940 0 0 0.2 0.2 {}
T {Band bank, code 0 is the highest band} 1420 -40 0 0 0.35 0.35 {}
T {C10, C11: bit 0, 1 LSB trimmed for equal steps} 1440 420 0 0 0.2 0.2 {}
T {M10 series switch scaled with the capacitor} 1440 440 0 0 0.2 0.2 {}
T {M11, M12 pull the switch ends low} 1440 460 0 0 0.2 0.2 {}
T {R10, R11 20k, hold the open switch at the bank bias} 1440 480 0 0 0.2 0.2 {}
T {C12, C13: bit 1, 2 LSB trimmed for equal steps} 1840 420 0 0 0.2 0.2 {}
T {M14 series switch scaled with the capacitor} 1840 440 0 0 0.2 0.2 {}
T {M15, M16 pull the switch ends low} 1840 460 0 0 0.2 0.2 {}
T {R12, R13 20k, hold the open switch at the bank bias} 1840 480 0 0 0.2 0.2 {}
T {C14, C15: bit 2, 4 LSB trimmed for equal steps} 2240 420 0 0 0.2 0.2 {}
T {M18 series switch scaled with the capacitor} 2240 440 0 0 0.2 0.2 {}
T {M19, M20 pull the switch ends low} 2240 460 0 0 0.2 0.2 {}
T {R14, R15 20k, hold the open switch at the bank bias} 2240 480 0 0 0.2 0.2 {}
T {C16, C17: bit 3, 8 LSB trimmed for equal steps} 2640 420 0 0 0.2 0.2 {}
T {M22 series switch scaled with the capacitor} 2640 440 0 0 0.2 0.2 {}
T {M23, M24 pull the switch ends low} 2640 460 0 0 0.2 0.2 {}
T {R16, R17 20k, hold the open switch at the bank bias} 2640 480 0 0 0.2 0.2 {}
T {Varactor on thick-oxide devices, gates biased from the tap ladder} 1420 560 0 0 0.35 0.35 {}
T {R50 to R57 ladder, 40 uA, taps 0.21 V apart} 1320 1120 0 0 0.2 0.2 {}
T {section 0, gates at 0.95 V} 3560 600 0 0 0.25 0.25 {}
T {C30, C31 150 fF, gate swings near the tank} 3560 1040 0 0 0.2 0.2 {}
T {M30, M31 set the gain, thick oxide} 3560 1060 0 0 0.2 0.2 {}
T {R30, R31 20k, far above the gate reactance} 3560 1080 0 0 0.2 0.2 {}
T {C60 tap decoupling} 3560 1100 0 0 0.2 0.2 {}
T {section 1, gates at 1.16 V} 3140 600 0 0 0.25 0.25 {}
T {C32, C33 150 fF, gate swings near the tank} 3140 1040 0 0 0.2 0.2 {}
T {M32, M33 set the gain, thick oxide} 3140 1060 0 0 0.2 0.2 {}
T {R32, R33 20k, far above the gate reactance} 3140 1080 0 0 0.2 0.2 {}
T {C61 tap decoupling} 3140 1100 0 0 0.2 0.2 {}
T {section 2, gates at 1.37 V} 2720 600 0 0 0.25 0.25 {}
T {C34, C35 150 fF, gate swings near the tank} 2720 1040 0 0 0.2 0.2 {}
T {M34, M35 set the gain, thick oxide} 2720 1060 0 0 0.2 0.2 {}
T {R34, R35 20k, far above the gate reactance} 2720 1080 0 0 0.2 0.2 {}
T {C62 tap decoupling} 2720 1100 0 0 0.2 0.2 {}
T {section 3, gates at 1.58 V} 2300 600 0 0 0.25 0.25 {}
T {C36, C37 150 fF, gate swings near the tank} 2300 1040 0 0 0.2 0.2 {}
T {M36, M37 set the gain, thick oxide} 2300 1060 0 0 0.2 0.2 {}
T {R36, R37 20k, far above the gate reactance} 2300 1080 0 0 0.2 0.2 {}
T {C63 tap decoupling} 2300 1100 0 0 0.2 0.2 {}
T {section 4, gates at 1.79 V} 1880 600 0 0 0.25 0.25 {}
T {C38, C39 150 fF, gate swings near the tank} 1880 1040 0 0 0.2 0.2 {}
T {M38, M39 set the gain, thick oxide} 1880 1060 0 0 0.2 0.2 {}
T {R38, R39 20k, far above the gate reactance} 1880 1080 0 0 0.2 0.2 {}
T {C64 tap decoupling} 1880 1100 0 0 0.2 0.2 {}
T {section 5, gates at 2.00 V} 1460 600 0 0 0.25 0.25 {}
T {C40, C41 150 fF, gate swings near the tank} 1460 1040 0 0 0.2 0.2 {}
T {M40, M41 set the gain, thick oxide} 1460 1060 0 0 0.2 0.2 {}
T {R40, R41 20k, far above the gate reactance} 1460 1080 0 0 0.2 0.2 {}
T {C65 tap decoupling} 1460 1100 0 0 0.2 0.2 {}
T {C66 bank bias decoupling} 4060 900 0 0 0.2 0.2 {}
N 420 270 420 230 {lab=tankp}
N 680 270 680 230 {lab=tankn}
N 320 250 320 300 {lab=basep}
N 180 290 180 300 {lab=basep}
N 180 300 320 300 {lab=basep}
N 320 300 380 300 {lab=basep}
N 780 250 780 300 {lab=basen}
N 920 290 920 300 {lab=basen}
N 920 300 780 300 {lab=basen}
N 780 300 720 300 {lab=basen}
N 1020 70 1020 50 {lab=vb}
N 1020 50 960 50 {lab=vb}
N 960 50 960 100 {lab=vb}
N 960 100 980 100 {lab=vb}
N 960 100 960 160 {lab=vb}
N 320 190 320 160 {lab=vb}
N 320 160 500 160 {lab=vb}
N 500 120 500 160 {lab=vb}
N 500 160 620 160 {lab=vb}
N 620 120 620 160 {lab=vb}
N 620 160 780 160 {lab=vb}
N 780 190 780 160 {lab=vb}
N 780 160 960 160 {lab=vb}
N 1020 130 1020 160 {lab=vbleg}
N 420 330 420 370 {lab=tail}
N 420 370 550 370 {lab=tail}
N 680 330 680 370 {lab=tail}
N 680 370 550 370 {lab=tail}
N 550 370 550 410 {lab=tail}
N 550 470 550 510 {lab=emtail}
N 350 440 400 440 {lab=ibias}
N 400 440 510 440 {lab=ibias}
N 310 410 310 390 {lab=ibias}
N 310 390 400 390 {lab=ibias}
N 400 390 400 440 {lab=ibias}
N 310 390 200 390 {lab=ibias}
N 200 390 140 390 {lab=ibias}
N 310 470 310 510 {lab=emref}
N 200 410 200 390 {lab=ibias}
N 20 410 20 440 {lab=enb}
N 20 440 20 470 {lab=enb}
N 20 440 160 440 {lab=enb}
N -20 380 -50 380 {lab=en}
N -50 380 -50 440 {lab=en}
N -50 440 -50 500 {lab=en}
N -50 500 -20 500 {lab=en}
N -50 440 -80 440 {lab=en}
N 1520 130 1520 150 {lab=xp0}
N 1520 150 1660 150 {lab=xp0}
N 1660 150 1760 150 {lab=xp0}
N 1520 210 1520 250 {lab=xn0}
N 1520 250 1660 250 {lab=xn0}
N 1660 250 1760 250 {lab=xn0}
N 1520 250 1520 270 {lab=xn0}
N 1760 210 1820 210 {lab=vbank}
N 1820 210 1820 370 {lab=vbank}
N 1760 310 1760 370 {lab=vbank}
N 1760 370 1820 370 {lab=vbank}
N 1820 370 2160 370 {lab=vbank}
N 1920 130 1920 150 {lab=xp1}
N 1920 150 2060 150 {lab=xp1}
N 2060 150 2160 150 {lab=xp1}
N 1920 210 1920 250 {lab=xn1}
N 1920 250 2060 250 {lab=xn1}
N 2060 250 2160 250 {lab=xn1}
N 1920 250 1920 270 {lab=xn1}
N 2160 210 2220 210 {lab=vbank}
N 2220 210 2220 370 {lab=vbank}
N 2160 310 2160 370 {lab=vbank}
N 2160 370 2220 370 {lab=vbank}
N 2220 370 2560 370 {lab=vbank}
N 2320 130 2320 150 {lab=xp2}
N 2320 150 2460 150 {lab=xp2}
N 2460 150 2560 150 {lab=xp2}
N 2320 210 2320 250 {lab=xn2}
N 2320 250 2460 250 {lab=xn2}
N 2460 250 2560 250 {lab=xn2}
N 2320 250 2320 270 {lab=xn2}
N 2560 210 2620 210 {lab=vbank}
N 2620 210 2620 370 {lab=vbank}
N 2560 310 2560 370 {lab=vbank}
N 2560 370 2620 370 {lab=vbank}
N 2620 370 2960 370 {lab=vbank}
N 2720 130 2720 150 {lab=xp3}
N 2720 150 2860 150 {lab=xp3}
N 2860 150 2960 150 {lab=xp3}
N 2720 210 2720 250 {lab=xn3}
N 2720 250 2860 250 {lab=xn3}
N 2860 250 2960 250 {lab=xn3}
N 2720 250 2720 270 {lab=xn3}
N 2960 210 3020 210 {lab=vbank}
N 3020 210 3020 370 {lab=vbank}
N 2960 310 2960 370 {lab=vbank}
N 2960 370 3020 370 {lab=vbank}
N 1370 820 1400 820 {lab=vdd25}
N 1460 820 1520 820 {lab=vg5}
N 3620 710 3620 725 {lab=g0p}
N 3620 725 3620 740 {lab=g0p}
N 3620 725 3680 725 {lab=g0p}
N 3720 695 3830 695 {lab=vtune}
N 3830 695 3830 725 {lab=vtune}
N 3830 725 3830 755 {lab=vtune}
N 3830 755 3720 755 {lab=vtune}
N 3620 800 3620 820 {lab=vg0}
N 3620 820 3620 840 {lab=vg0}
N 3620 900 3620 915 {lab=g0n}
N 3620 915 3620 930 {lab=g0n}
N 3620 915 3680 915 {lab=g0n}
N 3720 885 3830 885 {lab=vtune}
N 3830 885 3830 915 {lab=vtune}
N 3830 915 3830 945 {lab=vtune}
N 3830 945 3720 945 {lab=vtune}
N 3620 820 3900 820 {lab=vg0}
N 3900 820 3940 820 {lab=vg0}
N 3200 710 3200 725 {lab=g1p}
N 3200 725 3200 740 {lab=g1p}
N 3200 725 3260 725 {lab=g1p}
N 3300 695 3410 695 {lab=vtune}
N 3410 695 3410 725 {lab=vtune}
N 3410 725 3410 755 {lab=vtune}
N 3410 755 3300 755 {lab=vtune}
N 3200 800 3200 820 {lab=vg1}
N 3200 820 3200 840 {lab=vg1}
N 3200 900 3200 915 {lab=g1n}
N 3200 915 3200 930 {lab=g1n}
N 3200 915 3260 915 {lab=g1n}
N 3300 885 3410 885 {lab=vtune}
N 3410 885 3410 915 {lab=vtune}
N 3410 915 3410 945 {lab=vtune}
N 3410 945 3300 945 {lab=vtune}
N 3200 820 3480 820 {lab=vg1}
N 3480 820 3520 820 {lab=vg1}
N 3580 820 3620 820 {lab=vg0}
N 2780 710 2780 725 {lab=g2p}
N 2780 725 2780 740 {lab=g2p}
N 2780 725 2840 725 {lab=g2p}
N 2880 695 2990 695 {lab=vtune}
N 2990 695 2990 725 {lab=vtune}
N 2990 725 2990 755 {lab=vtune}
N 2990 755 2880 755 {lab=vtune}
N 2780 800 2780 820 {lab=vg2}
N 2780 820 2780 840 {lab=vg2}
N 2780 900 2780 915 {lab=g2n}
N 2780 915 2780 930 {lab=g2n}
N 2780 915 2840 915 {lab=g2n}
N 2880 885 2990 885 {lab=vtune}
N 2990 885 2990 915 {lab=vtune}
N 2990 915 2990 945 {lab=vtune}
N 2990 945 2880 945 {lab=vtune}
N 2780 820 3060 820 {lab=vg2}
N 3060 820 3100 820 {lab=vg2}
N 3160 820 3200 820 {lab=vg1}
N 2360 710 2360 725 {lab=g3p}
N 2360 725 2360 740 {lab=g3p}
N 2360 725 2420 725 {lab=g3p}
N 2460 695 2570 695 {lab=vtune}
N 2570 695 2570 725 {lab=vtune}
N 2570 725 2570 755 {lab=vtune}
N 2570 755 2460 755 {lab=vtune}
N 2360 800 2360 820 {lab=vg3}
N 2360 820 2360 840 {lab=vg3}
N 2360 900 2360 915 {lab=g3n}
N 2360 915 2360 930 {lab=g3n}
N 2360 915 2420 915 {lab=g3n}
N 2460 885 2570 885 {lab=vtune}
N 2570 885 2570 915 {lab=vtune}
N 2570 915 2570 945 {lab=vtune}
N 2570 945 2460 945 {lab=vtune}
N 2360 820 2640 820 {lab=vg3}
N 2640 820 2680 820 {lab=vg3}
N 2740 820 2780 820 {lab=vg2}
N 1940 710 1940 725 {lab=g4p}
N 1940 725 1940 740 {lab=g4p}
N 1940 725 2000 725 {lab=g4p}
N 2040 695 2150 695 {lab=vtune}
N 2150 695 2150 725 {lab=vtune}
N 2150 725 2150 755 {lab=vtune}
N 2150 755 2040 755 {lab=vtune}
N 1940 800 1940 820 {lab=vg4}
N 1940 820 1940 840 {lab=vg4}
N 1940 900 1940 915 {lab=g4n}
N 1940 915 1940 930 {lab=g4n}
N 1940 915 2000 915 {lab=g4n}
N 2040 885 2150 885 {lab=vtune}
N 2150 885 2150 915 {lab=vtune}
N 2150 915 2150 945 {lab=vtune}
N 2150 945 2040 945 {lab=vtune}
N 1940 820 2220 820 {lab=vg4}
N 2220 820 2260 820 {lab=vg4}
N 2320 820 2360 820 {lab=vg3}
N 1520 710 1520 725 {lab=g5p}
N 1520 725 1520 740 {lab=g5p}
N 1520 725 1580 725 {lab=g5p}
N 1620 695 1730 695 {lab=vtune}
N 1730 695 1730 725 {lab=vtune}
N 1730 725 1730 755 {lab=vtune}
N 1730 755 1620 755 {lab=vtune}
N 1520 800 1520 820 {lab=vg5}
N 1520 820 1520 840 {lab=vg5}
N 1520 900 1520 915 {lab=g5n}
N 1520 915 1520 930 {lab=g5n}
N 1520 915 1580 915 {lab=g5n}
N 1620 885 1730 885 {lab=vtune}
N 1730 885 1730 915 {lab=vtune}
N 1730 915 1730 945 {lab=vtune}
N 1730 945 1620 945 {lab=vtune}
N 1520 820 1800 820 {lab=vg5}
N 1800 820 1840 820 {lab=vg5}
N 1900 820 1940 820 {lab=vg4}
N 4000 820 4040 820 {lab=vbank}
N 4040 820 4070 820 {lab=vbank}
N 4130 820 4160 820 {lab=vss}
N 4040 820 4040 370 {lab=vbank}
N 3020 370 4040 370 {lab=vbank}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=tankp}
C {devices/iopin.sym} -300 -280 0 0 {name=p2 lab=tankn}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=b0}
C {devices/ipin.sym} -300 -220 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -300 -180 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} -300 -160 0 0 {name=p8 lab=ibias}
C {devices/ipin.sym} -300 -140 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -300 -120 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=vdd25}
C {devices/iopin.sym} -300 -80 0 0 {name=p12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 700 300 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 420 230 0 0 {name=l14 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 680 230 0 1 {name=l15 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 300 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=R1 w=1u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 180 260 0 0 {name=C1 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 230 0 0 {name=l20 sig_type=std_logic lab=tankn}
C {devices/lab_wire.sym} 320 300 0 0 {name=l21 sig_type=std_logic lab=basep}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=R2 w=1u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 920 260 0 0 {name=C2 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l24 sig_type=std_logic lab=tankp}
C {devices/lab_wire.sym} 780 300 0 0 {name=l25 sig_type=std_logic lab=basen}
C {sg13g2_pr/rppd.sym} 500 90 0 0 {name=R6 w=1u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 60 0 0 {name=l27 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/cap_cmim.sym} 620 90 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 60 0 1 {name=l29 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 780 160 0 0 {name=l32 sig_type=std_logic lab=vb}
C {sg13g2_pr/rppd.sym} 1020 190 0 0 {name=R5 w=1u l=48.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 1020 160 0 0 {name=l34 sig_type=std_logic lab=vbleg}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 550 370 0 0 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/npn13G2.sym} 530 440 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 550 440 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 550 540 0 0 {name=R4 w=20u l=2.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 550 510 0 0 {name=l40 sig_type=std_logic lab=emtail}
C {devices/lab_pin.sym} 550 570 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 330 440 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 310 440 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 390 0 0 {name=l44 sig_type=std_logic lab=ibias}
C {sg13g2_pr/rppd.sym} 310 540 0 0 {name=R3 w=1u l=7.47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 310 510 0 0 {name=l46 sig_type=std_logic lab=emref}
C {devices/lab_pin.sym} 310 570 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 440 0 0 {name=M3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 440 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 380 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 20 440 0 0 {name=l57 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -80 440 0 0 {name=l58 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} 1140 300 0 0 {name=C5 model=cap_cmim w=18.6u l=18.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l60 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1140 330 0 1 {name=l61 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cpara.sym} 1140 450 0 0 {name=C50 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1140 420 0 1 {name=l63 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1140 480 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 450 0 0 {name=C51 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l66 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 100 0 0 {name=C10 model=cap_cmim w=5.07u l=5.07u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l69 sig_type=std_logic lab=tankp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=M10 w=11.8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l71 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1660 150 0 0 {name=l73 sig_type=std_logic lab=xp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 180 0 0 {name=M11 w=1.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l75 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1660 210 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 180 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 180 0 0 {name=R10 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 1660 250 0 0 {name=l79 sig_type=std_logic lab=xn0}
C {sg13g2_pr/cap_cmim.sym} 1520 300 0 0 {name=C11 model=cap_cmim w=5.07u l=5.07u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l81 sig_type=std_logic lab=tankn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 280 0 0 {name=M12 w=1.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l83 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1660 310 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 280 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 280 0 0 {name=R11 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1920 100 0 0 {name=C12 model=cap_cmim w=7.06u l=7.06u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l88 sig_type=std_logic lab=tankp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 180 0 0 {name=M14 w=23.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l90 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2060 150 0 0 {name=l92 sig_type=std_logic lab=xp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 180 0 0 {name=M15 w=2.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l94 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2060 210 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 180 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2160 180 0 0 {name=R12 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2060 250 0 0 {name=l98 sig_type=std_logic lab=xn1}
C {sg13g2_pr/cap_cmim.sym} 1920 300 0 0 {name=C13 model=cap_cmim w=7.06u l=7.06u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l100 sig_type=std_logic lab=tankn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 280 0 0 {name=M16 w=2.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l102 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2060 310 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 280 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2160 280 0 0 {name=R13 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2320 100 0 0 {name=C14 model=cap_cmim w=9.88u l=9.88u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l107 sig_type=std_logic lab=tankp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=M18 w=47.2u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 180 0 0 {name=l109 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2460 150 0 0 {name=l111 sig_type=std_logic lab=xp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 180 0 0 {name=M19 w=5.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l113 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2460 210 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 180 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2560 180 0 0 {name=R14 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2460 250 0 0 {name=l117 sig_type=std_logic lab=xn2}
C {sg13g2_pr/cap_cmim.sym} 2320 300 0 0 {name=C15 model=cap_cmim w=9.88u l=9.88u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l119 sig_type=std_logic lab=tankn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 280 0 0 {name=M20 w=5.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l121 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2460 310 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 280 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2560 280 0 0 {name=R15 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2720 100 0 0 {name=C16 model=cap_cmim w=13.9u l=13.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 0 {name=l126 sig_type=std_logic lab=tankp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 180 0 0 {name=M22 w=94.4u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 180 0 0 {name=l128 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2720 180 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2860 150 0 0 {name=l130 sig_type=std_logic lab=xp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 180 0 0 {name=M23 w=11.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l132 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2860 210 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 180 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2960 180 0 0 {name=R16 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2860 250 0 0 {name=l136 sig_type=std_logic lab=xn3}
C {sg13g2_pr/cap_cmim.sym} 2720 300 0 0 {name=C17 model=cap_cmim w=13.9u l=13.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l138 sig_type=std_logic lab=tankn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 280 0 0 {name=M24 w=11.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l140 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2860 310 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 280 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2960 280 0 0 {name=R17 w=0.5u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1430 820 1 0 {name=R50 w=0.5u l=24.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1370 820 0 0 {name=l145 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/cap_cmim.sym} 3620 680 0 0 {name=C30 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3620 650 0 0 {name=l147 sig_type=std_logic lab=tankp}
C {devices/lab_wire.sym} 3620 725 0 0 {name=l148 sig_type=std_logic lab=g0p}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 3700 725 0 0 {name=M30 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 3720 725 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3830 725 0 1 {name=l151 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 3620 770 0 0 {name=R30 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 3620 820 0 0 {name=l153 sig_type=std_logic lab=vg0}
C {sg13g2_pr/rppd.sym} 3620 870 0 0 {name=R31 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 3620 915 0 0 {name=l155 sig_type=std_logic lab=g0n}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 3700 915 0 0 {name=M31 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 3720 915 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3830 915 0 1 {name=l158 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 3620 960 0 0 {name=C31 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3620 990 0 0 {name=l160 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 3900 850 0 0 {name=C60 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 880 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3970 820 1 0 {name=R56 w=0.5u l=17u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3200 680 0 0 {name=C32 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 650 0 0 {name=l165 sig_type=std_logic lab=tankp}
C {devices/lab_wire.sym} 3200 725 0 0 {name=l166 sig_type=std_logic lab=g1p}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 3280 725 0 0 {name=M32 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 3300 725 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3410 725 0 1 {name=l169 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 3200 770 0 0 {name=R32 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 3200 820 0 0 {name=l171 sig_type=std_logic lab=vg1}
C {sg13g2_pr/rppd.sym} 3200 870 0 0 {name=R33 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 3200 915 0 0 {name=l173 sig_type=std_logic lab=g1n}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 3280 915 0 0 {name=M33 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 3300 915 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3410 915 0 1 {name=l176 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 3200 960 0 0 {name=C33 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 990 0 0 {name=l178 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 3480 850 0 0 {name=C61 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3480 880 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3550 820 1 0 {name=R55 w=0.5u l=10.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2780 680 0 0 {name=C34 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2780 650 0 0 {name=l183 sig_type=std_logic lab=tankp}
C {devices/lab_wire.sym} 2780 725 0 0 {name=l184 sig_type=std_logic lab=g2p}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 2860 725 0 0 {name=M34 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 2880 725 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2990 725 0 1 {name=l187 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 2780 770 0 0 {name=R34 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2780 820 0 0 {name=l189 sig_type=std_logic lab=vg2}
C {sg13g2_pr/rppd.sym} 2780 870 0 0 {name=R35 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2780 915 0 0 {name=l191 sig_type=std_logic lab=g2n}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 2860 915 0 0 {name=M35 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 2880 915 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2990 915 0 1 {name=l194 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 2780 960 0 0 {name=C35 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2780 990 0 0 {name=l196 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 3060 850 0 0 {name=C62 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3060 880 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3130 820 1 0 {name=R54 w=0.5u l=10.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2360 680 0 0 {name=C36 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 650 0 0 {name=l201 sig_type=std_logic lab=tankp}
C {devices/lab_wire.sym} 2360 725 0 0 {name=l202 sig_type=std_logic lab=g3p}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 2440 725 0 0 {name=M36 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 2460 725 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2570 725 0 1 {name=l205 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 2360 770 0 0 {name=R36 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2360 820 0 0 {name=l207 sig_type=std_logic lab=vg3}
C {sg13g2_pr/rppd.sym} 2360 870 0 0 {name=R37 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2360 915 0 0 {name=l209 sig_type=std_logic lab=g3n}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 2440 915 0 0 {name=M37 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 2460 915 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2570 915 0 1 {name=l212 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 2360 960 0 0 {name=C37 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 990 0 0 {name=l214 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 2640 850 0 0 {name=C63 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 880 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2710 820 1 0 {name=R53 w=0.5u l=10.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1940 680 0 0 {name=C38 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 650 0 0 {name=l219 sig_type=std_logic lab=tankp}
C {devices/lab_wire.sym} 1940 725 0 0 {name=l220 sig_type=std_logic lab=g4p}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 2020 725 0 0 {name=M38 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 2040 725 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2150 725 0 1 {name=l223 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1940 770 0 0 {name=R38 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 1940 820 0 0 {name=l225 sig_type=std_logic lab=vg4}
C {sg13g2_pr/rppd.sym} 1940 870 0 0 {name=R39 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 1940 915 0 0 {name=l227 sig_type=std_logic lab=g4n}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 2020 915 0 0 {name=M39 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 2040 915 0 1 {name=l229 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2150 915 0 1 {name=l230 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 1940 960 0 0 {name=C39 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 990 0 0 {name=l232 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 2220 850 0 0 {name=C64 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 880 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2290 820 1 0 {name=R52 w=0.5u l=10.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1520 680 0 0 {name=C40 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l237 sig_type=std_logic lab=tankp}
C {devices/lab_wire.sym} 1520 725 0 0 {name=l238 sig_type=std_logic lab=g5p}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 1600 725 0 0 {name=M40 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 1620 725 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1730 725 0 1 {name=l241 sig_type=std_logic lab=vtune}
C {sg13g2_pr/rppd.sym} 1520 770 0 0 {name=R40 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 1520 820 0 0 {name=l243 sig_type=std_logic lab=vg5}
C {sg13g2_pr/rppd.sym} 1520 870 0 0 {name=R41 w=0.5u l=39.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 1520 915 0 0 {name=l245 sig_type=std_logic lab=g5n}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 1600 915 0 0 {name=M41 w=13u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X rfmode=1 lvs_model=rfnmoshv}
C {devices/lab_pin.sym} 1620 915 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1730 915 0 1 {name=l248 sig_type=std_logic lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 1520 960 0 0 {name=C41 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 990 0 0 {name=l250 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 1800 850 0 0 {name=C65 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 880 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1870 820 1 0 {name=R51 w=0.5u l=10.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4040 850 0 0 {name=C66 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4040 880 0 1 {name=l255 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4100 820 1 0 {name=R57 w=0.5u l=29.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4160 820 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 4040 370 0 0 {name=l258 sig_type=std_logic lab=vbank}

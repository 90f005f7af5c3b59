v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
loopfilter.sch   loop filter with Vtune preset
====================================================} -100 -260 0 0 0.5 0.5 {}
N 440 230 440 360 {lab=zero}
N 740 430 740 440 {lab=zero}
N 610 440 740 440 {lab=zero}
N 610 360 610 440 {lab=zero}
N 440 360 610 360 {lab=zero}
N 740 440 740 510 {lab=zero}
N 200 140 200 160 {lab=vtune}
N 200 160 200 260 {lab=vtune}
N 200 260 200 270 {lab=vtune}
N 30 140 200 140 {lab=vtune}
N 30 120 30 140 {lab=vtune}
N 30 120 40 120 {lab=vtune}
N 300 350 300 390 {lab=vtune}
N 180 350 300 350 {lab=vtune}
N 180 260 180 350 {lab=vtune}
N 180 260 200 260 {lab=vtune}
N 440 160 440 170 {lab=vtune}
N 200 160 440 160 {lab=vtune}
N 400 650 400 750 {lab=presetb}
N 630 250 690 250 {lab=presetb}
N 690 250 700 250 {lab=presetb}
N 630 250 630 300 {lab=presetb}
N 630 300 630 650 {lab=presetb}
N 400 650 630 650 {lab=presetb}
N 690 100 700 100 {lab=presetb}
N 690 100 690 250 {lab=presetb}
N 790 250 940 250 {lab=presetb}
N 790 250 790 300 {lab=presetb}
N 630 300 790 300 {lab=presetb}
N 210 620 350 620 {lab=preset}
N 350 620 360 620 {lab=preset}
N 210 620 210 700 {lab=preset}
N 200 700 210 700 {lab=preset}
N 350 780 360 780 {lab=preset}
N 350 620 350 700 {lab=preset}
N 350 700 350 780 {lab=preset}
N 350 700 690 700 {lab=preset}
N 690 700 700 700 {lab=preset}
N 690 850 700 850 {lab=preset}
N 690 700 690 740 {lab=preset}
N 690 740 690 850 {lab=preset}
N 790 700 940 700 {lab=preset}
N 790 700 790 740 {lab=preset}
N 690 740 790 740 {lab=preset}
N 740 570 740 670 {lab=bot}
N 740 730 740 760 {lab=mn}
N 740 760 740 820 {lab=mn}
N 980 730 980 760 {lab=mn}
N 740 760 980 760 {lab=mn}
N 740 130 740 180 {lab=mp}
N 740 180 740 220 {lab=mp}
N 980 180 980 220 {lab=mp}
N 740 180 980 180 {lab=mp}
N 740 280 740 370 {lab=top}
N 400 590 400 620 {lab=vdd}
N 400 780 400 810 {lab=vss}
N 740 70 740 100 {lab=vdd}
N 980 250 980 280 {lab=vss}
N 740 850 740 880 {lab=vss}
N 980 670 980 700 {lab=vdd}
N 740 440 1100 440 {lab=zero}
N 1100 440 1180 440 {lab=zero}
N 1180 440 1260 440 {lab=zero}
N 1260 440 1340 440 {lab=zero}
N 1340 440 1420 440 {lab=zero}
N 1100 440 1100 450 {lab=zero}
N 1180 440 1180 450 {lab=zero}
N 1260 440 1260 450 {lab=zero}
N 1340 440 1340 450 {lab=zero}
N 1420 440 1420 450 {lab=zero}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=R1 w=1u l=16.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C2 model=cap_cmim w=19.95u l=19.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 420 0 0 {name=CWVT model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 620 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 780 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 100 0 0 {name=MPS1 l=0.4u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 250 0 0 {name=MPS2 l=0.4u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 250 0 0 {name=MPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 740 400 0 0 {name=RTOP w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 740 540 0 0 {name=RBOT w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 700 0 0 {name=MNS2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 850 0 0 {name=MNS1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 700 0 0 {name=MNU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} 40 120 0 0 {name=p0 lab=vtune}
C {ipin.sym} 200 700 0 0 {name=p1 lab=preset}
C {iopin.sym} -80 -120 0 0 {name=p2 lab=vdd}
C {iopin.sym} -80 -80 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 200 330 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 450 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 590 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 810 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 70 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 250 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 280 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 700 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 880 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 670 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 440 230 0 0 {name=l12 sig_type=std_logic lab=zero}
C {lab_wire.sym} 400 650 0 0 {name=l13 sig_type=std_logic lab=presetb}
C {lab_wire.sym} 740 130 0 0 {name=l14 sig_type=std_logic lab=mp}
C {lab_wire.sym} 740 280 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_wire.sym} 740 570 0 0 {name=l16 sig_type=std_logic lab=bot}
C {lab_wire.sym} 740 730 0 0 {name=l17 sig_type=std_logic lab=mn}
C {sg13g2_pr/cap_cmim.sym} 1100 480 0 0 {name=C1A model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1180 480 0 0 {name=C1B model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 510 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 480 0 0 {name=C1C model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 510 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 480 0 0 {name=C1D model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 510 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 480 0 0 {name=C1E model=cap_cmim w=68.3u l=68.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 1 {name=l34 sig_type=std_logic lab=vss}
T {4.4k, sets the loop bandwidth near 7 MHz} 455 190 0 0 0.2 0.2 {}
T {0.6 pF, pole near 40 MHz with the varactors} 215 290 0 0 0.2 0.2 {}
T {wire} 315 410 0 0 0.2 0.2 {}
T {preset inverter} 410 565 0 0 0.2 0.2 {}
T {hv, Ron near the lower leg} 750 45 0 0 0.2 0.2 {}
T {off with its source near Vtune and the gate at vdd} 750 195 0 0 0.2 0.2 {}
T {grounds the mid node while off} 990 195 0 0 0.2 0.2 {}
T {3k, taps the C1 node} 755 390 0 0 0.2 0.2 {}
T {3k, preset settles in about 0.4 us} 755 530 0 0 0.2 0.2 {}
T {off with its source near Vtune and the gate at vss} 750 645 0 0 0.2 0.2 {}
T {hv, Ron near the upper leg} 750 795 0 0 0.2 0.2 {}
T {lifts the mid node to vdd while off} 990 645 0 0 0.2 0.2 {}
T {C1, five 7 pF cells under the 8 pF cell limit, 35 pF, zero at 1.0 MHz with R1} 1100 380 0 0 0.2 0.2 {}

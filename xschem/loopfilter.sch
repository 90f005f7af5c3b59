v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
loopfilter.sch   loop filter with vtune preset
====================================================} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 0 -250 0 0 {name=p0 lab=vtune}
C {ipin.sym} 120 -250 0 0 {name=p1 lab=preset}
C {iopin.sym} 240 -250 0 0 {name=p2 lab=vdd}
C {iopin.sym} 360 -250 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=19.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
T {5k, zero at 1.6 MHz with C1} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1 model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {20 pF integrating cap} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C2 model=cap_cmim w=23.05u l=23.05u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {0.8 pF, pole at 41 MHz} 780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l7 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1060 0 0 0 {name=l8 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1100 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {preset inverter, off the vtune node} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l11 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1420 0 0 0 {name=l12 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1460 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {preset inverter} 1500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPS l=0.4u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 1780 0 0 0 {name=l16 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {hv for low leakage at 105 C, Ron near MNS} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=RTOP w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 -30 0 0 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 2160 30 0 0 {name=l20 sig_type=std_logic lab=zero}
T {3k, taps the C1 node so R1 is outside the preset path} 2220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=RBOT w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 sig_type=std_logic lab=zero}
C {lab_pin.sym} 2520 30 0 0 {name=l22 sig_type=std_logic lab=bot}
T {3k, preset settles in about 0.2 us} 2580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=bot}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=preset}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {hv for low leakage at 105 C} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 260 0 0 {name=CWVT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l27 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 360 290 0 0 {name=l28 sig_type=std_logic lab=vss}
T {estimated wire load} 420 200 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cml2cmos.sch  CML to CMOS clock converter
============================================================} -300 -560 0 0 0.4 0.4 {}
N 980 -90 980 30 {lab=b}
N 980 -90 990 -90 {lab=b}
N 1090 -120 990 -120 {lab=b}
N 1090 -120 1100 -120 {lab=b}
N 1090 -120 1090 60 {lab=b}
N 1090 60 1100 60 {lab=b}
N 990 -120 990 -90 {lab=b}
N 80 380 -60 380 {lab=gn}
N 120 170 120 280 {lab=gn}
N -60 380 -60 280 {lab=gn}
N -60 280 120 280 {lab=gn}
N -60 280 -60 270 {lab=gn}
N 120 -20 -60 -20 {lab=gp}
N 120 -20 120 -170 {lab=gp}
N -60 60 -60 -20 {lab=gp}
N -60 60 80 60 {lab=gp}
N -60 -20 -60 -30 {lab=gp}
N 120 100 140 100 {lab=n1}
N 120 100 120 110 {lab=n1}
N 140 100 140 300 {lab=n1}
N 240 300 140 300 {lab=n1}
N 240 300 240 290 {lab=n1}
N 140 350 140 300 {lab=n1}
N 140 350 120 350 {lab=n1}
N 140 -20 140 30 {lab=p1}
N 140 -20 240 -20 {lab=p1}
N 140 -20 140 -240 {lab=p1}
N 140 30 120 30 {lab=p1}
N 240 -20 240 60 {lab=p1}
N 240 -20 240 -30 {lab=p1}
N 120 -240 120 -230 {lab=p1}
N 120 -240 140 -240 {lab=p1}
N 240 60 360 60 {lab=p1}
N 520 30 520 60 {lab=p2}
N 520 30 520 -30 {lab=p2}
N 520 30 400 30 {lab=p2}
N 520 60 640 60 {lab=p2}
N 800 60 800 30 {lab=p3}
N 800 60 930 60 {lab=p3}
N 930 60 940 60 {lab=p3}
N 930 60 930 -120 {lab=p3}
N 800 30 800 -30 {lab=p3}
N 800 30 680 30 {lab=p3}
N 930 -120 940 -120 {lab=p3}
C {sg13g2_pr/cap_cpara.sym} -200 0 0 0 {name=CWp model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -60 -60 0 0 {name=CCp model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=RFp w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=Mp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 -60 0 0 {name=RLp1 w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 60 0 0 {name=Mp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 -60 0 0 {name=RLp2 w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 60 0 0 {name=Mp3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 -60 0 0 {name=RLp3 w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -120 0 0 {name=MBp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=MBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=MOp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=MOn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1260 60 0 0 {name=CWo model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -200 300 0 0 {name=CWn model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -60 240 0 0 {name=CCn model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 140 0 0 {name=RFn w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 380 0 0 {name=Mn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 260 0 0 {name=RLn1 w=0.5u l=7.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 270 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} -200 330 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -90 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} -60 210 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 380 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 410 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -90 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 230 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 90 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -90 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 90 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -90 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -150 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 60 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -150 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -120 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -90 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 30 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 90 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 30 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 90 0 0 {name=l30 sig_type=std_logic lab=vss}
C {ipin.sym} -260 -420 0 0 {name=p31 lab=inp}
C {ipin.sym} -260 -390 0 0 {name=p32 lab=inn}
C {opin.sym} -260 -360 0 0 {name=p33 lab=out}
C {iopin.sym} -260 -330 0 0 {name=p34 lab=vdd}
C {iopin.sym} -260 -300 0 0 {name=p35 lab=vss}
C {lab_wire.sym} 140 -130 0 0 {name=w36 sig_type=std_logic lab=p1}
C {lab_wire.sym} 930 -30 0 0 {name=w37 sig_type=std_logic lab=p3}
C {lab_wire.sym} 1090 -30 0 0 {name=w38 sig_type=std_logic lab=b}
C {lab_wire.sym} 30 -20 0 0 {name=w39 sig_type=std_logic lab=gp}
C {lab_wire.sym} 460 30 0 0 {name=w40 sig_type=std_logic lab=p2}
C {lab_wire.sym} 30 280 0 0 {name=w41 sig_type=std_logic lab=gn}
C {lab_wire.sym} 140 200 0 0 {name=w42 sig_type=std_logic lab=n1}
T {resistor-loaded NMOS stages keep their gain at ss, 1.14 V and -40 C, where a self-biased inverter does not} -260 -250 0 0 0.25 0.25 {}
T {Mp3 is twice Mp2, so p3 rests low and out rests low at DC} -260 -220 0 0 0.25 0.25 {}
T {CWp route from cml_div2} -180 0 0 0 0.2 0.2 {}
T {CCp 96 fF, corner near 0.1 GHz} -40 -60 0 0 0.2 0.2 {}
T {RFp 21 kohm, biases gp at p1} 140 -200 0 0 0.2 0.2 {}
T {Mp1 4u, about 130 uA} 40 100 0 0 0.2 0.2 {}
T {RLp1 4 kohm load} 260 -60 0 0 0.2 0.2 {}
T {Mp2 same as Mp1, same DC level} 320 100 0 0 0.2 0.2 {}
T {RLp2 4 kohm load} 540 -60 0 0 0.2 0.2 {}
T {Mp3 twice Mp2, rests in triode} 600 100 0 0 0.2 0.2 {}
T {RLp3 4 kohm load} 820 -60 0 0 0.2 0.2 {}
T {MBp sharpening} 900 -80 0 0 0.2 0.2 {}
T {MOp drives three TSPC clocks} 1060 -80 0 0 0.2 0.2 {}
T {CWo route to tspc_div6} 1280 60 0 0 0.2 0.2 {}
T {CWn route from cml_div2} -180 300 0 0 0.2 0.2 {}
T {CCn same load as inp} -40 240 0 0 0.2 0.2 {}
T {MBn 1u, half of MBp} 900 100 0 0 0.2 0.2 {}
T {MOn 2u, half of MOp} 1060 100 0 0 0.2 0.2 {}
T {RFn same bias as RFp} 140 140 0 0 0.2 0.2 {}
T {Mn1 dummy of Mp1, equal input load} 40 420 0 0 0.2 0.2 {}
T {RLn1 load of the dummy} 260 260 0 0 0.2 0.2 {}

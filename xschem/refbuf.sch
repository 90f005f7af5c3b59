v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
refbuf.sch  reference input buffer
============================================================} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {lab_pin.sym} -300 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {opin.sym} -300 40 0 0 {name=p3 lab=ck_ref}
C {lab_pin.sym} -300 40 0 0 {name=l4 sig_type=std_logic lab=ck_ref}
C {iopin.sym} -300 80 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} -300 80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -300 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=20u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {R1 50 ohm termination, 20 um wide for 8 mA peak} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 330 0 0 {name=l12 sig_type=std_logic lab=vss}
T {C3 pad lead wire} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l13 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 30 0 0 {name=l14 sig_type=std_logic lab=bias}
T {C1 2 pF coupling, tau 7 ns against R2 over loop gain} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 30 0 0 {name=l16 sig_type=std_logic lab=bias}
T {R2 20 kohm feedback sets the trip point} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M1 l=0.13u w=16u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 -70 0 0 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 920 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {M1 and M2 gain stage, steep slope at the trip point} 840 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M2 l=0.13u w=8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 880 200 0 0 {name=l22 sig_type=std_logic lab=bias}
C {lab_pin.sym} 920 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M3 l=0.13u w=32u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 -70 0 0 {name=l27 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {M3 and M4 restore full swing} 1140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M4 l=0.13u w=12u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M5 l=0.13u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l34 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1520 -70 0 0 {name=l35 sig_type=std_logic lab=ck_ref}
C {lab_pin.sym} 1520 -100 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {M5 and M6 drive about 100 fF with fanout 3} 1440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M6 l=0.13u w=24u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l37 sig_type=std_logic lab=ck_ref}
C {lab_pin.sym} 1480 200 0 0 {name=l38 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1520 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l41 sig_type=std_logic lab=ck_ref}
C {lab_pin.sym} 1800 30 0 0 {name=l42 sig_type=std_logic lab=vss}
T {C2 local output wire} 1740 60 0 0 0.2 0.2 {}

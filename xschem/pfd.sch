v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pfd.sch  tri-state phase-frequency detector
============================================================} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref}
C {lab_pin.sym} -300 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {ipin.sym} -300 40 0 0 {name=p3 lab=fb}
C {lab_pin.sym} -300 40 0 0 {name=l4 sig_type=std_logic lab=fb}
C {ipin.sym} -300 80 0 0 {name=p5 lab=rst}
C {lab_pin.sym} -300 80 0 0 {name=l6 sig_type=std_logic lab=rst}
C {opin.sym} -300 120 0 0 {name=p7 lab=up}
C {lab_pin.sym} -300 120 0 0 {name=l8 sig_type=std_logic lab=up}
C {opin.sym} -300 160 0 0 {name=p9 lab=dn}
C {lab_pin.sym} -300 160 0 0 {name=l10 sig_type=std_logic lab=dn}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} -300 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p13 lab=vss}
C {lab_pin.sym} -300 240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l15 sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l17 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 90 -20 0 0 {name=l18 sig_type=std_logic lab=up}
C {lab_pin.sym} 90 0 0 0 {name=l19 sig_type=std_logic lab=up_n}
T {xup up flip-flop, D tied high} -60 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 280 0 0 {name=l20 sig_type=std_logic lab=fb}
C {lab_pin.sym} -90 300 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 320 0 0 {name=l22 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 90 280 0 0 {name=l23 sig_type=std_logic lab=dn}
C {lab_pin.sym} 90 300 0 0 {name=l24 sig_type=std_logic lab=dn_n}
T {xdn down flip-flop, D tied high} -60 360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 400 150 0 0 {name=xboth VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 130 0 0 {name=l25 sig_type=std_logic lab=up}
C {lab_pin.sym} 340 170 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 460 150 0 0 {name=l27 sig_type=std_logic lab=both}
T {xboth both outputs high} 340 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 150 0 0 {name=xdelay VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 150 0 0 {name=l28 sig_type=std_logic lab=both}
C {lab_pin.sym} 740 150 0 0 {name=l29 sig_type=std_logic lab=both_late}
T {xdelay holds the reset until both flip-flops have cleared} 640 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 150 0 0 {name=xreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 130 0 0 {name=l30 sig_type=std_logic lab=both_late}
C {lab_pin.sym} 1140 170 0 0 {name=l31 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1260 150 0 0 {name=l32 sig_type=std_logic lab=reset_n}
T {xreset logic reset overrides} 1140 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 450 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 420 0 0 {name=l33 sig_type=std_logic lab=up}
C {lab_pin.sym} 400 480 0 0 {name=l34 sig_type=std_logic lab=vss}
T {C1 up wire to dzpump} 340 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 450 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l35 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 480 0 0 {name=l36 sig_type=std_logic lab=vss}
T {C2 dn wire to dzpump} 540 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 450 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l37 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 800 480 0 0 {name=l38 sig_type=std_logic lab=vss}
T {C3 reset wire to both flip-flops} 740 510 0 0 0.2 0.2 {}

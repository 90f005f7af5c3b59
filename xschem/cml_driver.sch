v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================
cml_driver  npn CML clock driver, AC-coupled
============================================} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 120 -300 0 0 {name=p2 lab=inn}
C {opin.sym} 240 -300 0 0 {name=p3 lab=outp}
C {opin.sym} 360 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} 480 -300 0 0 {name=p5 lab=ibias}
C {ipin.sym} 600 -300 0 0 {name=p6 lab=en}
C {iopin.sym} 720 -300 0 0 {name=p7 lab=vdd25}
C {iopin.sym} 840 -300 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 100 uA per emitter} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MOFF model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {dumps ibias when en is low, so every tail stops} 370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MEN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {en high pulls enb to vss} 710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RENT w=0.50u l=194.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l13 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1020 30 0 0 {name=l14 sig_type=std_logic lab=enb}
T {enb divider, 1.0 V with en low, lv gate safe} 1050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=RENB w=0.50u l=135.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1360 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {enb divider, 1.0 V with en low, lv gate safe} 1390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1720 -30 0 1 {name=l17 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1680 0 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1720 30 0 1 {name=l19 sig_type=std_logic lab=folp}
C {lab_pin.sym} 1720 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input follower, keeps the pair out of saturation} 1730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RDRP w=1.00u l=3.60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l21 sig_type=std_logic lab=folp}
C {lab_pin.sym} 0 290 0 0 {name=l22 sig_type=std_logic lab=sinkp}
T {drops the sink collector below vce_max} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 260 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 360 230 0 1 {name=l23 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 320 260 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 290 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {follower sink, 400 uA} 370 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 260 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 700 230 0 1 {name=l27 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 660 260 0 0 {name=l28 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 290 0 1 {name=l29 sig_type=std_logic lab=foln}
C {lab_pin.sym} 700 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {input follower, keeps the pair out of saturation} 710 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 260 0 0 {name=RDRN w=1.00u l=3.60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 230 0 0 {name=l31 sig_type=std_logic lab=foln}
C {lab_pin.sym} 1020 290 0 0 {name=l32 sig_type=std_logic lab=sinkn}
T {drops the sink collector below vce_max} 1050 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1360 260 0 0 {name=QSN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1380 230 0 1 {name=l33 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1340 260 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1380 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {follower sink, 400 uA} 1390 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 260 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1720 230 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1680 260 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1720 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {tail, 1000 uA each} 1730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {tail, 1000 uA each} 30 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 520 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 360 490 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 520 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {tail, 1000 uA each} 370 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 520 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 700 490 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 520 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 550 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {tail, 1000 uA each} 710 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1020 520 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1040 490 0 1 {name=l53 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1000 520 0 0 {name=l54 sig_type=std_logic lab=folp}
C {lab_pin.sym} 1040 550 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1040 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {output pair, current density below peak fT} 1050 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1360 520 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1380 490 0 1 {name=l57 sig_type=std_logic lab=colp}
C {lab_pin.sym} 1340 520 0 0 {name=l58 sig_type=std_logic lab=foln}
C {lab_pin.sym} 1380 550 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output pair, current density below peak fT} 1390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 520 0 0 {name=RCM w=4.00u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 490 0 0 {name=l61 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1700 550 0 0 {name=l62 sig_type=std_logic lab=top}
T {common drop, holds the off pair below vce_max} 1730 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RL1 w=2.00u l=1.00u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l63 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 810 0 0 {name=l64 sig_type=std_logic lab=colp}
T {load, sets the swing into the tree} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 780 0 0 {name=RL2 w=2.00u l=1.00u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 750 0 0 {name=l65 sig_type=std_logic lab=top}
C {lab_pin.sym} 340 810 0 0 {name=l66 sig_type=std_logic lab=coln}
T {load, sets the swing into the tree} 370 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 780 0 0 {name=CCP model=cap_cmim w=26.0u l=26.0u m=1 spiceprefix=X}
C {lab_pin.sym} 680 750 0 0 {name=l67 sig_type=std_logic lab=colp}
C {lab_pin.sym} 680 810 0 0 {name=l68 sig_type=std_logic lab=outp}
T {coupling, 1 pF is 33 ohm at 4.8 GHz} 710 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 780 0 0 {name=CCN model=cap_cmim w=26.0u l=26.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 750 0 0 {name=l69 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1020 810 0 0 {name=l70 sig_type=std_logic lab=outn}
T {coupling, 1 pF is 33 ohm at 4.8 GHz} 1050 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 780 0 0 {name=RBP w=0.50u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 750 0 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1360 810 0 0 {name=l72 sig_type=std_logic lab=vbias}
T {far-side bias, high against the tree} 1390 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 780 0 0 {name=RBN w=0.50u l=9.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 750 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 810 0 0 {name=l74 sig_type=std_logic lab=vbias}
T {far-side bias, high against the tree} 1730 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RVT w=0.50u l=147.64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l75 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 1070 0 0 {name=l76 sig_type=std_logic lab=vbias}
T {0.6 V output bias from vdd25} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1040 0 0 {name=RVB w=0.50u l=46.44u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 1010 0 0 {name=l77 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 340 1070 0 0 {name=l78 sig_type=std_logic lab=vss}
T {0.6 V output bias from vdd25} 370 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 1040 0 0 {name=CWCOLP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 1010 0 0 {name=l79 sig_type=std_logic lab=colp}
C {lab_pin.sym} 680 1070 0 0 {name=l80 sig_type=std_logic lab=vss}
T {estimated wire load} 710 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1040 0 0 {name=CWCOLN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 0 {name=l81 sig_type=std_logic lab=coln}
C {lab_pin.sym} 1020 1070 0 0 {name=l82 sig_type=std_logic lab=vss}
T {estimated wire load} 1050 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1040 0 0 {name=CWOUTP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1360 1010 0 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1360 1070 0 0 {name=l84 sig_type=std_logic lab=vss}
T {estimated wire load} 1390 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1040 0 0 {name=CWOUTN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 1070 0 0 {name=l86 sig_type=std_logic lab=vss}
T {estimated wire load} 1730 1080 0 0 0.2 0.2 {}

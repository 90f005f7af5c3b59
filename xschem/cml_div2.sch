v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================
cml_div2  npn CML divide-by-2, I and Q
============================================} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ckp}
C {ipin.sym} 120 -300 0 0 {name=p2 lab=ckn}
C {opin.sym} 240 -300 0 0 {name=p3 lab=ip}
C {opin.sym} 360 -300 0 0 {name=p4 lab=in}
C {opin.sym} 480 -300 0 0 {name=p5 lab=qp}
C {opin.sym} 600 -300 0 0 {name=p6 lab=qn}
C {ipin.sym} 720 -300 0 0 {name=p7 lab=ibias}
C {iopin.sym} 840 -300 0 0 {name=p8 lab=vdd25}
C {iopin.sym} 960 -300 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, 100 uA sets 100 uA per emitter} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 -30 0 1 {name=l5 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 360 30 0 1 {name=l7 sig_type=std_logic lab=folp}
C {lab_pin.sym} 360 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {clock follower, one Vbe down from the tank} 370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=RSHP w=1.00u l=0.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l9 sig_type=std_logic lab=folp}
C {lab_pin.sym} 680 30 0 0 {name=l10 sig_type=std_logic lab=clkp}
T {extra level shift, keeps the clock pair out of saturation} 710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=RDRP w=1.00u l=3.60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1020 30 0 0 {name=l12 sig_type=std_logic lab=sinkp}
T {drops the sink collector below vce_max} 1050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1360 0 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1340 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1380 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {follower sink, 400 uA} 1390 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1700 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 1730 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=foln}
C {lab_pin.sym} 20 260 0 1 {name=l22 sig_type=std_logic lab=vss}
T {clock follower, one Vbe down from the tank} 30 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 260 0 0 {name=RSHN w=1.00u l=0.89u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 230 0 0 {name=l23 sig_type=std_logic lab=foln}
C {lab_pin.sym} 340 290 0 0 {name=l24 sig_type=std_logic lab=clkn}
T {extra level shift, keeps the clock pair out of saturation} 370 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 260 0 0 {name=RDRN w=1.00u l=3.60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 230 0 0 {name=l25 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 680 290 0 0 {name=l26 sig_type=std_logic lab=sinkn}
T {drops the sink collector below vce_max} 710 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1020 260 0 0 {name=QSN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1040 230 0 1 {name=l27 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1000 260 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 290 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {follower sink, 400 uA} 1050 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 260 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 230 0 0 {name=l31 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1360 290 0 0 {name=l32 sig_type=std_logic lab=vss}
T {estimated wire load} 1390 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 260 0 0 {name=QTM model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1720 230 0 1 {name=l33 sig_type=std_logic lab=tailm}
C {lab_pin.sym} 1680 260 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1720 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {master tail, 1000 uA} 1730 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QCM1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 490 0 1 {name=l37 sig_type=std_logic lab=trackm}
C {lab_pin.sym} -20 520 0 0 {name=l38 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 20 550 0 1 {name=l39 sig_type=std_logic lab=tailm}
C {lab_pin.sym} 20 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {clock pair, sized for the full tail} 30 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 520 0 0 {name=QCM2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 360 490 0 1 {name=l41 sig_type=std_logic lab=holdm}
C {lab_pin.sym} 320 520 0 0 {name=l42 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 360 550 0 1 {name=l43 sig_type=std_logic lab=tailm}
C {lab_pin.sym} 360 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {clock pair, sized for the full tail} 370 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 520 0 0 {name=QDM1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 700 490 0 1 {name=l45 sig_type=std_logic lab=in}
C {lab_pin.sym} 660 520 0 0 {name=l46 sig_type=std_logic lab=qn}
C {lab_pin.sym} 700 550 0 1 {name=l47 sig_type=std_logic lab=trackm}
C {lab_pin.sym} 700 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {data pair near peak fT} 710 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1020 520 0 0 {name=QDM2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1040 490 0 1 {name=l49 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1000 520 0 0 {name=l50 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1040 550 0 1 {name=l51 sig_type=std_logic lab=trackm}
C {lab_pin.sym} 1040 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {data pair near peak fT} 1050 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1360 520 0 0 {name=QXM1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1380 490 0 1 {name=l53 sig_type=std_logic lab=in}
C {lab_pin.sym} 1340 520 0 0 {name=l54 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1380 550 0 1 {name=l55 sig_type=std_logic lab=holdm}
C {lab_pin.sym} 1380 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {latch pair, same as data pair} 1390 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 520 0 0 {name=QXM2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1720 490 0 1 {name=l57 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1680 520 0 0 {name=l58 sig_type=std_logic lab=in}
C {lab_pin.sym} 1720 550 0 1 {name=l59 sig_type=std_logic lab=holdm}
C {lab_pin.sym} 1720 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {latch pair, same as data pair} 1730 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RLM1 w=1.00u l=0.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l61 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 810 0 0 {name=l62 sig_type=std_logic lab=ip}
T {load, swing below 0.3 V keeps Vbc low} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 780 0 0 {name=RLM2 w=1.00u l=0.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 750 0 0 {name=l63 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 340 810 0 0 {name=l64 sig_type=std_logic lab=in}
T {load, swing below 0.3 V keeps Vbc low} 370 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 780 0 0 {name=QTS model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 700 750 0 1 {name=l65 sig_type=std_logic lab=tails}
C {lab_pin.sym} 660 780 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 810 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 780 0 1 {name=l68 sig_type=std_logic lab=vss}
T {slave tail, 1000 uA} 710 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1020 780 0 0 {name=QCS1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1040 750 0 1 {name=l69 sig_type=std_logic lab=tracks}
C {lab_pin.sym} 1000 780 0 0 {name=l70 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1040 810 0 1 {name=l71 sig_type=std_logic lab=tails}
C {lab_pin.sym} 1040 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {clock pair, sized for the full tail} 1050 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1360 780 0 0 {name=QCS2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1380 750 0 1 {name=l73 sig_type=std_logic lab=holds}
C {lab_pin.sym} 1340 780 0 0 {name=l74 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 1380 810 0 1 {name=l75 sig_type=std_logic lab=tails}
C {lab_pin.sym} 1380 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {clock pair, sized for the full tail} 1390 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 780 0 0 {name=QDS1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1720 750 0 1 {name=l77 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1680 780 0 0 {name=l78 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1720 810 0 1 {name=l79 sig_type=std_logic lab=tracks}
C {lab_pin.sym} 1720 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {data pair near peak fT} 1730 820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QDS2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 1010 0 1 {name=l81 sig_type=std_logic lab=qp}
C {lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 1070 0 1 {name=l83 sig_type=std_logic lab=tracks}
C {lab_pin.sym} 20 1040 0 1 {name=l84 sig_type=std_logic lab=vss}
T {data pair near peak fT} 30 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 1040 0 0 {name=QXS1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 360 1010 0 1 {name=l85 sig_type=std_logic lab=qn}
C {lab_pin.sym} 320 1040 0 0 {name=l86 sig_type=std_logic lab=qp}
C {lab_pin.sym} 360 1070 0 1 {name=l87 sig_type=std_logic lab=holds}
C {lab_pin.sym} 360 1040 0 1 {name=l88 sig_type=std_logic lab=vss}
T {latch pair, same as data pair} 370 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 1040 0 0 {name=QXS2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 700 1010 0 1 {name=l89 sig_type=std_logic lab=qp}
C {lab_pin.sym} 660 1040 0 0 {name=l90 sig_type=std_logic lab=qn}
C {lab_pin.sym} 700 1070 0 1 {name=l91 sig_type=std_logic lab=holds}
C {lab_pin.sym} 700 1040 0 1 {name=l92 sig_type=std_logic lab=vss}
T {latch pair, same as data pair} 710 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 1040 0 0 {name=RLS1 w=1.00u l=0.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 1010 0 0 {name=l93 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1020 1070 0 0 {name=l94 sig_type=std_logic lab=qp}
T {load, swing below 0.3 V keeps Vbc low} 1050 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1040 0 0 {name=RLS2 w=1.00u l=0.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1010 0 0 {name=l95 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1360 1070 0 0 {name=l96 sig_type=std_logic lab=qn}
T {load, swing below 0.3 V keeps Vbc low} 1390 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1040 0 0 {name=CWIP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l97 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1700 1070 0 0 {name=l98 sig_type=std_logic lab=vss}
T {estimated wire load} 1730 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CWIN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l99 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 1330 0 0 {name=l100 sig_type=std_logic lab=vss}
T {estimated wire load} 30 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 1300 0 0 {name=CWQP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l101 sig_type=std_logic lab=qp}
C {lab_pin.sym} 340 1330 0 0 {name=l102 sig_type=std_logic lab=vss}
T {estimated wire load} 370 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 1300 0 0 {name=CWQN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 680 1270 0 0 {name=l103 sig_type=std_logic lab=qn}
C {lab_pin.sym} 680 1330 0 0 {name=l104 sig_type=std_logic lab=vss}
T {estimated wire load} 710 1340 0 0 0.2 0.2 {}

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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
T {input follower} -60 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSP model=sg13_hv_nmos w=40u l=0.5u ng=8 m=1 spiceprefix=X}
T {800 uA, fast falling edge} 140 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CIP model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
T {400 fF, blocks follower offset} 340 48 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBIP w=0.5u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {4k, corner 100 MHz} 540 48 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
T {input follower} 740 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 -30 0 1 {name=l7 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MSN model=sg13_hv_nmos w=40u l=0.5u ng=8 m=1 spiceprefix=X}
T {800 uA, fast falling edge} 940 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CIN model=cap_cmim w=16.4u l=16.4u m=1 spiceprefix=X}
T {400 fF, blocks follower offset} 1140 48 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RBIN w=0.5u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {4k, same as RBIP} 1340 48 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RDT w=0.5u l=16.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vdrv = (vdd25 + Vbe) / 2} 1540 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l12 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RDB w=0.5u l=16.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as RDT} 1740 48 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QDD model=npn13G2 spiceprefix=X Nx=1}
T {Vbe reference of vdrv} 1940 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2020 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CDV model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
T {300 fF decoupling of vdrv} 2140 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2200 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MREF model=sg13_hv_nmos w=5u l=0.5u ng=1 m=1 spiceprefix=X}
T {100 uA reference} 2340 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2420 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MOFF model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
T {pulls the reference gate low when en is low} 2540 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2620 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MEN model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {en high pulls enb to vss} 2740 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2780 0 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RENT w=0.50u l=194.34u model=rppd body=vss spiceprefix=X b=0 m=1}
T {enb divider, 1.0 V with en low} 2940 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 3000 -30 0 0 {name=l23 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RENB w=0.50u l=135.96u model=rppd body=vss spiceprefix=X b=0 m=1}
T {lv gate safe} 3140 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 3200 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 320 0 0 {name=QP1A model=npn13G2 spiceprefix=X Nx=2}
T {output pair, three instances} -60 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 320 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 320 0 0 {name=QP1B model=npn13G2 spiceprefix=X Nx=2}
T {a side, averaging the area draw} 140 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 220 320 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 320 0 0 {name=QP1C model=npn13G2 spiceprefix=X Nx=2}
T {output pair} 340 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 420 320 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 320 0 0 {name=QP2A model=npn13G2 spiceprefix=X Nx=2}
T {output pair} 540 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 320 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 320 0 0 {name=QP2B model=npn13G2 spiceprefix=X Nx=2}
T {output pair} 740 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 320 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 320 0 0 {name=QP2C model=npn13G2 spiceprefix=X Nx=2}
T {output pair} 940 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 320 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 320 0 0 {name=MT model=sg13_hv_nmos w=200u l=0.5u ng=20 m=1 spiceprefix=X}
T {4 mA tail, 40 x MREF} 1140 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=RCM w=4.00u l=1.27u model=rppd body=vss spiceprefix=X b=0 m=1}
T {common drop, off pair below vce_max} 1340 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 1400 290 0 0 {name=l33 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=RL1 w=2.00u l=1.10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {178 ohm, 0.7 V at the collector} 1540 368 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=RL2 w=2.00u l=1.10u model=rppd body=vss spiceprefix=X b=0 m=1}
T {178 ohm} 1740 368 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2000 320 0 0 {name=CWCOLP model=cparasitic C=10f spiceprefix=X}
T {estimated wire load} 1940 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 2000 350 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 320 0 0 {name=CWCOLN model=cparasitic C=10f spiceprefix=X}
T {estimated wire load} 2140 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 2200 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 320 0 0 {name=CCP model=cap_cmim w=26.0u l=26.0u m=1 spiceprefix=X}
T {1 pF, 33 ohm at 4.8 GHz} 2340 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 2400 350 0 0 {name=l36 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 2600 320 0 0 {name=CCN model=cap_cmim w=26.0u l=26.0u m=1 spiceprefix=X}
T {1 pF} 2540 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 2600 350 0 0 {name=l37 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 2800 320 0 0 {name=RBP w=0.50u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5k, settles in 1.5 ns} 2740 368 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3000 320 0 0 {name=RBN w=0.50u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5k} 2940 368 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 3200 320 0 0 {name=RVT w=0.50u l=147.64u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.6 V output bias} 3140 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 3200 290 0 0 {name=l38 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 3400 320 0 0 {name=RVB w=0.50u l=46.44u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.6 V output bias} 3340 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 3400 350 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 320 0 0 {name=CWOUTP model=cparasitic C=20f spiceprefix=X}
T {estimated wire load} 3540 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 3600 350 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 320 0 0 {name=CWOUTN model=cparasitic C=20f spiceprefix=X}
T {estimated wire load} 3740 368 0 0 0.18 0.18 {}
C {lab_pin.sym} 3800 350 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_wire.sym} 40 30 0 0 {name=l42 sig_type=std_logic lab=folp}
C {lab_wire.sym} 450 30 0 0 {name=l43 sig_type=std_logic lab=basp}
C {lab_wire.sym} 650 30 0 0 {name=l44 sig_type=std_logic lab=vdrv}
C {lab_wire.sym} 840 30 0 0 {name=l45 sig_type=std_logic lab=foln}
C {lab_wire.sym} 1250 30 0 0 {name=l46 sig_type=std_logic lab=basn}
C {lab_wire.sym} 1850 30 0 0 {name=l47 sig_type=std_logic lab=vdio}
C {lab_wire.sym} 2560 0 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_wire.sym} 40 290 0 0 {name=l49 sig_type=std_logic lab=coln}
C {lab_wire.sym} 50 350 0 0 {name=l50 sig_type=std_logic lab=tail}
C {lab_wire.sym} 640 290 0 0 {name=l51 sig_type=std_logic lab=colp}
C {lab_wire.sym} 1440 350 0 0 {name=l52 sig_type=std_logic lab=top}
C {lab_wire.sym} 2850 350 0 0 {name=l53 sig_type=std_logic lab=vbias}
T {input followers, coupling and bias} -60 -110 0 0 0.3 0.3 {}
T {output pair and tree coupling} -60 210 0 0 0.3 0.3 {}
N 20 30 40 30 {lab=folp}
N 220 -30 240 -30 {lab=folp}
N 180 0 160 0 {lab=ibias}
N 400 -30 440 -30 {lab=folp}
N 400 30 450 30 {lab=basp}
N 600 -30 640 -30 {lab=basp}
N 600 30 650 30 {lab=vdrv}
N 820 30 840 30 {lab=foln}
N 1020 -30 1040 -30 {lab=foln}
N 980 0 960 0 {lab=ibias}
N 1200 -30 1240 -30 {lab=foln}
N 1200 30 1250 30 {lab=basn}
N 1400 -30 1440 -30 {lab=basn}
N 1400 30 1450 30 {lab=vdrv}
N 1600 30 1640 30 {lab=vdrv}
N 1800 -30 1840 -30 {lab=vdrv}
N 1800 30 1850 30 {lab=vdio}
N 2020 -30 2040 -30 {lab=vdio}
N 1980 0 1960 0 {lab=vdio}
N 2200 -30 2240 -30 {lab=vdrv}
N 2420 -30 2440 -30 {lab=ibias}
N 2380 0 2360 0 {lab=ibias}
N 2620 -30 2640 -30 {lab=ibias}
N 2580 0 2560 0 {lab=enb}
N 2820 -30 2840 -30 {lab=enb}
N 3000 30 3040 30 {lab=enb}
N 3200 -30 3240 -30 {lab=enb}
N 20 290 40 290 {lab=coln}
N -20 320 -40 320 {lab=basp}
N 20 350 50 350 {lab=tail}
N 220 290 240 290 {lab=coln}
N 180 320 160 320 {lab=basp}
N 220 350 250 350 {lab=tail}
N 420 290 440 290 {lab=coln}
N 380 320 360 320 {lab=basp}
N 420 350 450 350 {lab=tail}
N 620 290 640 290 {lab=colp}
N 580 320 560 320 {lab=basn}
N 620 350 650 350 {lab=tail}
N 820 290 840 290 {lab=colp}
N 780 320 760 320 {lab=basn}
N 820 350 850 350 {lab=tail}
N 1020 290 1040 290 {lab=colp}
N 980 320 960 320 {lab=basn}
N 1020 350 1050 350 {lab=tail}
N 1220 290 1240 290 {lab=tail}
N 1180 320 1160 320 {lab=ibias}
N 1400 350 1440 350 {lab=top}
N 1600 290 1640 290 {lab=top}
N 1600 350 1650 350 {lab=colp}
N 1800 290 1840 290 {lab=top}
N 1800 350 1850 350 {lab=coln}
N 2000 290 2040 290 {lab=colp}
N 2200 290 2240 290 {lab=coln}
N 2400 290 2440 290 {lab=colp}
N 2400 350 2450 350 {lab=outp}
N 2600 290 2640 290 {lab=coln}
N 2600 350 2650 350 {lab=outn}
N 2800 290 2840 290 {lab=outp}
N 2800 350 2850 350 {lab=vbias}
N 3000 290 3040 290 {lab=outn}
N 3000 350 3050 350 {lab=vbias}
N 3200 350 3240 350 {lab=vbias}
N 3400 290 3440 290 {lab=vbias}
N 3600 290 3640 290 {lab=outp}
N 3800 290 3840 290 {lab=outn}
N 40 30 40 90 {lab=folp}
N 240 -30 240 90 {lab=folp}
N 440 -30 440 90 {lab=folp}
N 40 90 240 90 {lab=folp}
N 240 90 440 90 {lab=folp}
N 160 0 160 100 {lab=ibias}
N 960 0 960 100 {lab=ibias}
N 2440 -30 2440 100 {lab=ibias}
N 2360 0 2360 100 {lab=ibias}
N 2640 -30 2640 100 {lab=ibias}
N 160 100 960 100 {lab=ibias}
N 960 100 2360 100 {lab=ibias}
N 2360 100 2440 100 {lab=ibias}
N 2440 100 2640 100 {lab=ibias}
N 2640 100 4040 100 {lab=ibias}
N 450 30 450 110 {lab=basp}
N 640 -30 640 110 {lab=basp}
N 450 110 640 110 {lab=basp}
N 640 110 4050 110 {lab=basp}
N 650 30 650 120 {lab=vdrv}
N 1450 30 1450 120 {lab=vdrv}
N 1640 30 1640 120 {lab=vdrv}
N 1840 -30 1840 120 {lab=vdrv}
N 2240 -30 2240 120 {lab=vdrv}
N 650 120 1450 120 {lab=vdrv}
N 1450 120 1640 120 {lab=vdrv}
N 1640 120 1840 120 {lab=vdrv}
N 1840 120 2240 120 {lab=vdrv}
N 840 30 840 130 {lab=foln}
N 1040 -30 1040 130 {lab=foln}
N 1240 -30 1240 130 {lab=foln}
N 840 130 1040 130 {lab=foln}
N 1040 130 1240 130 {lab=foln}
N 1250 30 1250 140 {lab=basn}
N 1440 -30 1440 140 {lab=basn}
N 1250 140 1440 140 {lab=basn}
N 1440 140 4060 140 {lab=basn}
N 1850 30 1850 150 {lab=vdio}
N 2040 -30 2040 150 {lab=vdio}
N 1960 0 1960 150 {lab=vdio}
N 1850 150 1960 150 {lab=vdio}
N 1960 150 2040 150 {lab=vdio}
N 2560 0 2560 160 {lab=enb}
N 2840 -30 2840 160 {lab=enb}
N 3040 30 3040 160 {lab=enb}
N 3240 -30 3240 160 {lab=enb}
N 2560 160 2840 160 {lab=enb}
N 2840 160 3040 160 {lab=enb}
N 3040 160 3240 160 {lab=enb}
N 40 290 40 410 {lab=coln}
N 240 290 240 410 {lab=coln}
N 440 290 440 410 {lab=coln}
N 1850 350 1850 410 {lab=coln}
N 2240 290 2240 410 {lab=coln}
N 2640 290 2640 410 {lab=coln}
N 40 410 240 410 {lab=coln}
N 240 410 440 410 {lab=coln}
N 440 410 1850 410 {lab=coln}
N 1850 410 2240 410 {lab=coln}
N 2240 410 2640 410 {lab=coln}
N -40 320 -40 420 {lab=basp}
N 160 320 160 420 {lab=basp}
N 360 320 360 420 {lab=basp}
N -40 420 160 420 {lab=basp}
N 160 420 360 420 {lab=basp}
N 360 420 4050 420 {lab=basp}
N 50 350 50 430 {lab=tail}
N 250 350 250 430 {lab=tail}
N 450 350 450 430 {lab=tail}
N 650 350 650 430 {lab=tail}
N 850 350 850 430 {lab=tail}
N 1050 350 1050 430 {lab=tail}
N 1240 290 1240 430 {lab=tail}
N 50 430 250 430 {lab=tail}
N 250 430 450 430 {lab=tail}
N 450 430 650 430 {lab=tail}
N 650 430 850 430 {lab=tail}
N 850 430 1050 430 {lab=tail}
N 1050 430 1240 430 {lab=tail}
N 640 290 640 440 {lab=colp}
N 840 290 840 440 {lab=colp}
N 1040 290 1040 440 {lab=colp}
N 1650 350 1650 440 {lab=colp}
N 2040 290 2040 440 {lab=colp}
N 2440 290 2440 440 {lab=colp}
N 640 440 840 440 {lab=colp}
N 840 440 1040 440 {lab=colp}
N 1040 440 1650 440 {lab=colp}
N 1650 440 2040 440 {lab=colp}
N 2040 440 2440 440 {lab=colp}
N 560 320 560 450 {lab=basn}
N 760 320 760 450 {lab=basn}
N 960 320 960 450 {lab=basn}
N 560 450 760 450 {lab=basn}
N 760 450 960 450 {lab=basn}
N 960 450 4060 450 {lab=basn}
N 1160 320 1160 460 {lab=ibias}
N 1160 460 4040 460 {lab=ibias}
N 1440 350 1440 470 {lab=top}
N 1640 290 1640 470 {lab=top}
N 1840 290 1840 470 {lab=top}
N 1440 470 1640 470 {lab=top}
N 1640 470 1840 470 {lab=top}
N 2450 350 2450 480 {lab=outp}
N 2840 290 2840 480 {lab=outp}
N 3640 290 3640 480 {lab=outp}
N 2450 480 2840 480 {lab=outp}
N 2840 480 3640 480 {lab=outp}
N 2650 350 2650 490 {lab=outn}
N 3040 290 3040 490 {lab=outn}
N 3840 290 3840 490 {lab=outn}
N 2650 490 3040 490 {lab=outn}
N 3040 490 3840 490 {lab=outn}
N 2850 350 2850 500 {lab=vbias}
N 3050 350 3050 500 {lab=vbias}
N 3240 350 3240 500 {lab=vbias}
N 3440 290 3440 500 {lab=vbias}
N 2850 500 3050 500 {lab=vbias}
N 3050 500 3240 500 {lab=vbias}
N 3240 500 3440 500 {lab=vbias}
N 4040 100 4040 460 {lab=ibias}
N 4050 110 4050 420 {lab=basp}
N 4060 140 4060 450 {lab=basn}

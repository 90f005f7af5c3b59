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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=1}
T {follower, keeps the tank load light} -60 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MSP model=sg13_hv_nmos w=32u l=0.5u ng=4 m=1 spiceprefix=X}
T {400 uA sink, 4 x MREF} 140 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CCP model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
T {300 fF, blocks follower offset} 340 48 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBP w=0.5u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {4k, corner 130 MHz} 540 48 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 740 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 800 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=1}
T {follower, keeps the tank load light} 940 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 -30 0 1 {name=l8 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 980 0 0 0 {name=l9 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1020 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MSN model=sg13_hv_nmos w=32u l=0.5u ng=4 m=1 spiceprefix=X}
T {400 uA sink, 4 x MREF} 1140 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CCN model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
T {300 fF, blocks follower offset} 1340 48 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RBN w=0.5u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {4k, same as RBP} 1540 48 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 1740 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 1800 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RVT w=0.5u l=20.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10.6k, vcb = Vbe + 0.38 (vdd25 - Vbe)} 1940 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l14 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RVB w=0.5u l=12.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6.5k} 2140 48 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QVD model=npn13G2 spiceprefix=X Nx=1}
T {Vbe reference of vcb} 2340 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2420 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CVB model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
T {300 fF decoupling of vcb} 2540 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2600 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MREF model=sg13_hv_nmos w=8u l=0.5u ng=1 m=1 spiceprefix=X}
T {100 uA reference} 2740 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 2820 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 310 0 0 {name=RLM1 w=2.00u l=0.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {161 ohm, 0.24 V swing} -60 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 0 280 0 0 {name=l20 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 0 340 0 0 {name=l21 sig_type=std_logic lab=ip}
C {sg13g2_pr/rppd.sym} 200 310 0 0 {name=RLM2 w=2.00u l=0.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {161 ohm, 0.24 V swing} 140 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 200 280 0 0 {name=l22 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 200 340 0 0 {name=l23 sig_type=std_logic lab=in}
C {sg13g2_pr/cap_cpara.sym} 400 310 0 0 {name=CWIP model=cparasitic C=8f spiceprefix=X}
T {estimated wire load} 340 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 400 340 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 310 0 0 {name=CWIN model=cparasitic C=8f spiceprefix=X}
T {estimated wire load} 540 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 600 340 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 310 0 0 {name=QDM1 model=npn13G2 spiceprefix=X Nx=2}
T {data pair} 740 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 780 310 0 0 {name=l26 sig_type=std_logic lab=qn}
C {lab_pin.sym} 820 310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 310 0 0 {name=QDM2 model=npn13G2 spiceprefix=X Nx=2}
T {data pair} 940 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 980 310 0 0 {name=l28 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1020 310 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 310 0 0 {name=QXM1A model=npn13G2 spiceprefix=X Nx=1}
T {latch pair, two instances each} 1140 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 310 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 310 0 0 {name=QXM1B model=npn13G2 spiceprefix=X Nx=1}
T {averages the kit's area draw} 1340 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 1420 310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 310 0 0 {name=QXM2A model=npn13G2 spiceprefix=X Nx=1}
T {latch pair} 1540 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 1620 310 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 310 0 0 {name=QXM2B model=npn13G2 spiceprefix=X Nx=1}
T {latch pair} 1740 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 1820 310 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 310 0 0 {name=QCM1 model=npn13G2 spiceprefix=X Nx=2}
T {clock pair} 1940 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 2020 310 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 310 0 0 {name=QCM2 model=npn13G2 spiceprefix=X Nx=2}
T {clock pair} 2140 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 2220 310 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 310 0 0 {name=MTM model=sg13_hv_nmos w=120u l=0.5u ng=12 m=1 spiceprefix=X}
T {1.5 mA tail, 0.3 V headroom} 2340 358 0 0 0.18 0.18 {}
C {lab_pin.sym} 2420 340 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 310 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=RLS1 w=2.00u l=0.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {161 ohm, 0.24 V swing} -60 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 0 620 0 0 {name=l38 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 200 650 0 0 {name=RLS2 w=2.00u l=0.97u model=rppd body=vss spiceprefix=X b=0 m=1}
T {161 ohm, 0.24 V swing} 140 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 200 620 0 0 {name=l39 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/cap_cpara.sym} 400 650 0 0 {name=CWQP model=cparasitic C=8f spiceprefix=X}
T {estimated wire load} 340 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 400 680 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 650 0 0 {name=CWQN model=cparasitic C=8f spiceprefix=X}
T {estimated wire load} 540 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 600 680 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 650 0 0 {name=QDS1 model=npn13G2 spiceprefix=X Nx=2}
T {data pair} 740 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 650 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 650 0 0 {name=QDS2 model=npn13G2 spiceprefix=X Nx=2}
T {data pair} 940 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 650 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 650 0 0 {name=QXS1A model=npn13G2 spiceprefix=X Nx=1}
T {latch pair, two instances each} 1140 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 650 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 650 0 0 {name=QXS1B model=npn13G2 spiceprefix=X Nx=1}
T {averages the kit's area draw} 1340 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 1420 650 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 650 0 0 {name=QXS2A model=npn13G2 spiceprefix=X Nx=1}
T {latch pair} 1540 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 1620 650 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 650 0 0 {name=QXS2B model=npn13G2 spiceprefix=X Nx=1}
T {latch pair} 1740 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 1820 650 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 650 0 0 {name=QCS1 model=npn13G2 spiceprefix=X Nx=2}
T {clock pair} 1940 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 2020 650 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 650 0 0 {name=QCS2 model=npn13G2 spiceprefix=X Nx=2}
T {clock pair} 2140 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 2220 650 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 650 0 0 {name=MTS model=sg13_hv_nmos w=120u l=0.5u ng=12 m=1 spiceprefix=X}
T {1.5 mA tail, 0.3 V headroom} 2340 698 0 0 0.18 0.18 {}
C {lab_pin.sym} 2420 680 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 650 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_wire.sym} 40 30 0 0 {name=l52 sig_type=std_logic lab=folp}
C {lab_wire.sym} 450 30 0 0 {name=l53 sig_type=std_logic lab=clkp}
C {lab_wire.sym} 650 30 0 0 {name=l54 sig_type=std_logic lab=vcb}
C {lab_wire.sym} 1040 30 0 0 {name=l55 sig_type=std_logic lab=foln}
C {lab_wire.sym} 1450 30 0 0 {name=l56 sig_type=std_logic lab=clkn}
C {lab_wire.sym} 2250 30 0 0 {name=l57 sig_type=std_logic lab=vd}
C {lab_wire.sym} 850 340 0 0 {name=l58 sig_type=std_logic lab=trackm}
C {lab_wire.sym} 1250 340 0 0 {name=l59 sig_type=std_logic lab=holdm}
C {lab_wire.sym} 2050 340 0 0 {name=l60 sig_type=std_logic lab=tailm}
C {lab_wire.sym} 850 680 0 0 {name=l61 sig_type=std_logic lab=tracks}
C {lab_wire.sym} 1250 680 0 0 {name=l62 sig_type=std_logic lab=holds}
C {lab_wire.sym} 2050 680 0 0 {name=l63 sig_type=std_logic lab=tails}
T {clock followers and coupling} -60 -110 0 0 0.3 0.3 {}
T {master latch (I)} -60 200 0 0 0.3 0.3 {}
T {slave latch (Q)} -60 540 0 0 0.3 0.3 {}
N 20 30 40 30 {lab=folp}
N 220 -30 240 -30 {lab=folp}
N 180 0 160 0 {lab=ibias}
N 400 -30 440 -30 {lab=folp}
N 400 30 450 30 {lab=clkp}
N 600 -30 640 -30 {lab=clkp}
N 600 30 650 30 {lab=vcb}
N 800 -30 840 -30 {lab=clkp}
N 1020 30 1040 30 {lab=foln}
N 1220 -30 1240 -30 {lab=foln}
N 1180 0 1160 0 {lab=ibias}
N 1400 -30 1440 -30 {lab=foln}
N 1400 30 1450 30 {lab=clkn}
N 1600 -30 1640 -30 {lab=clkn}
N 1600 30 1650 30 {lab=vcb}
N 1800 -30 1840 -30 {lab=clkn}
N 2000 30 2040 30 {lab=vcb}
N 2200 -30 2240 -30 {lab=vcb}
N 2200 30 2250 30 {lab=vd}
N 2420 -30 2440 -30 {lab=vd}
N 2380 0 2360 0 {lab=vd}
N 2600 -30 2640 -30 {lab=vcb}
N 2820 -30 2840 -30 {lab=ibias}
N 2780 0 2760 0 {lab=ibias}
N 0 340 40 340 {lab=ip}
N 200 340 240 340 {lab=in}
N 400 280 440 280 {lab=ip}
N 600 280 640 280 {lab=in}
N 820 280 840 280 {lab=in}
N 780 310 760 310 {lab=qn}
N 820 340 850 340 {lab=trackm}
N 1020 280 1040 280 {lab=ip}
N 980 310 960 310 {lab=qp}
N 1020 340 1050 340 {lab=trackm}
N 1220 280 1240 280 {lab=in}
N 1180 310 1160 310 {lab=ip}
N 1220 340 1250 340 {lab=holdm}
N 1420 280 1440 280 {lab=in}
N 1380 310 1360 310 {lab=ip}
N 1420 340 1450 340 {lab=holdm}
N 1620 280 1640 280 {lab=ip}
N 1580 310 1560 310 {lab=in}
N 1620 340 1650 340 {lab=holdm}
N 1820 280 1840 280 {lab=ip}
N 1780 310 1760 310 {lab=in}
N 1820 340 1850 340 {lab=holdm}
N 2020 280 2040 280 {lab=trackm}
N 1980 310 1960 310 {lab=clkp}
N 2020 340 2050 340 {lab=tailm}
N 2220 280 2240 280 {lab=holdm}
N 2180 310 2160 310 {lab=clkn}
N 2220 340 2250 340 {lab=tailm}
N 2420 280 2440 280 {lab=tailm}
N 2380 310 2360 310 {lab=ibias}
N 0 680 40 680 {lab=qp}
N 200 680 240 680 {lab=qn}
N 400 620 440 620 {lab=qp}
N 600 620 640 620 {lab=qn}
N 820 620 840 620 {lab=qn}
N 780 650 760 650 {lab=ip}
N 820 680 850 680 {lab=tracks}
N 1020 620 1040 620 {lab=qp}
N 980 650 960 650 {lab=in}
N 1020 680 1050 680 {lab=tracks}
N 1220 620 1240 620 {lab=qn}
N 1180 650 1160 650 {lab=qp}
N 1220 680 1250 680 {lab=holds}
N 1420 620 1440 620 {lab=qn}
N 1380 650 1360 650 {lab=qp}
N 1420 680 1450 680 {lab=holds}
N 1620 620 1640 620 {lab=qp}
N 1580 650 1560 650 {lab=qn}
N 1620 680 1650 680 {lab=holds}
N 1820 620 1840 620 {lab=qp}
N 1780 650 1760 650 {lab=qn}
N 1820 680 1850 680 {lab=holds}
N 2020 620 2040 620 {lab=tracks}
N 1980 650 1960 650 {lab=clkn}
N 2020 680 2050 680 {lab=tails}
N 2220 620 2240 620 {lab=holds}
N 2180 650 2160 650 {lab=clkp}
N 2220 680 2250 680 {lab=tails}
N 2420 620 2440 620 {lab=tails}
N 2380 650 2360 650 {lab=ibias}
N 40 30 40 90 {lab=folp}
N 240 -30 240 90 {lab=folp}
N 440 -30 440 90 {lab=folp}
N 40 90 240 90 {lab=folp}
N 240 90 440 90 {lab=folp}
N 160 0 160 100 {lab=ibias}
N 1160 0 1160 100 {lab=ibias}
N 2840 -30 2840 100 {lab=ibias}
N 2760 0 2760 100 {lab=ibias}
N 160 100 1160 100 {lab=ibias}
N 1160 100 2760 100 {lab=ibias}
N 2760 100 2840 100 {lab=ibias}
N 2840 100 3050 100 {lab=ibias}
N 450 30 450 110 {lab=clkp}
N 640 -30 640 110 {lab=clkp}
N 840 -30 840 110 {lab=clkp}
N 450 110 640 110 {lab=clkp}
N 640 110 840 110 {lab=clkp}
N 840 110 3070 110 {lab=clkp}
N 650 30 650 120 {lab=vcb}
N 1650 30 1650 120 {lab=vcb}
N 2040 30 2040 120 {lab=vcb}
N 2240 -30 2240 120 {lab=vcb}
N 2640 -30 2640 120 {lab=vcb}
N 650 120 1650 120 {lab=vcb}
N 1650 120 2040 120 {lab=vcb}
N 2040 120 2240 120 {lab=vcb}
N 2240 120 2640 120 {lab=vcb}
N 1040 30 1040 130 {lab=foln}
N 1240 -30 1240 130 {lab=foln}
N 1440 -30 1440 130 {lab=foln}
N 1040 130 1240 130 {lab=foln}
N 1240 130 1440 130 {lab=foln}
N 1450 30 1450 140 {lab=clkn}
N 1640 -30 1640 140 {lab=clkn}
N 1840 -30 1840 140 {lab=clkn}
N 1450 140 1640 140 {lab=clkn}
N 1640 140 1840 140 {lab=clkn}
N 1840 140 3100 140 {lab=clkn}
N 2250 30 2250 150 {lab=vd}
N 2440 -30 2440 150 {lab=vd}
N 2360 0 2360 150 {lab=vd}
N 2250 150 2360 150 {lab=vd}
N 2360 150 2440 150 {lab=vd}
N 40 340 40 400 {lab=ip}
N 440 280 440 400 {lab=ip}
N 1040 280 1040 400 {lab=ip}
N 1160 310 1160 400 {lab=ip}
N 1360 310 1360 400 {lab=ip}
N 1640 280 1640 400 {lab=ip}
N 1840 280 1840 400 {lab=ip}
N 40 400 440 400 {lab=ip}
N 440 400 1040 400 {lab=ip}
N 1040 400 1160 400 {lab=ip}
N 1160 400 1360 400 {lab=ip}
N 1360 400 1640 400 {lab=ip}
N 1640 400 1840 400 {lab=ip}
N 1840 400 3080 400 {lab=ip}
N 240 340 240 410 {lab=in}
N 640 280 640 410 {lab=in}
N 840 280 840 410 {lab=in}
N 1240 280 1240 410 {lab=in}
N 1440 280 1440 410 {lab=in}
N 1560 310 1560 410 {lab=in}
N 1760 310 1760 410 {lab=in}
N 240 410 640 410 {lab=in}
N 640 410 840 410 {lab=in}
N 840 410 1240 410 {lab=in}
N 1240 410 1440 410 {lab=in}
N 1440 410 1560 410 {lab=in}
N 1560 410 1760 410 {lab=in}
N 1760 410 3060 410 {lab=in}
N 760 310 760 420 {lab=qn}
N 760 420 3090 420 {lab=qn}
N 850 340 850 430 {lab=trackm}
N 1050 340 1050 430 {lab=trackm}
N 2040 280 2040 430 {lab=trackm}
N 850 430 1050 430 {lab=trackm}
N 1050 430 2040 430 {lab=trackm}
N 960 310 960 440 {lab=qp}
N 960 440 3040 440 {lab=qp}
N 1250 340 1250 450 {lab=holdm}
N 1450 340 1450 450 {lab=holdm}
N 1650 340 1650 450 {lab=holdm}
N 1850 340 1850 450 {lab=holdm}
N 2240 280 2240 450 {lab=holdm}
N 1250 450 1450 450 {lab=holdm}
N 1450 450 1650 450 {lab=holdm}
N 1650 450 1850 450 {lab=holdm}
N 1850 450 2240 450 {lab=holdm}
N 1960 310 1960 460 {lab=clkp}
N 1960 460 3070 460 {lab=clkp}
N 2050 340 2050 470 {lab=tailm}
N 2250 340 2250 470 {lab=tailm}
N 2440 280 2440 470 {lab=tailm}
N 2050 470 2250 470 {lab=tailm}
N 2250 470 2440 470 {lab=tailm}
N 2160 310 2160 480 {lab=clkn}
N 2160 480 3100 480 {lab=clkn}
N 2360 310 2360 490 {lab=ibias}
N 2360 490 3050 490 {lab=ibias}
N 40 680 40 740 {lab=qp}
N 440 620 440 740 {lab=qp}
N 1040 620 1040 740 {lab=qp}
N 1160 650 1160 740 {lab=qp}
N 1360 650 1360 740 {lab=qp}
N 1640 620 1640 740 {lab=qp}
N 1840 620 1840 740 {lab=qp}
N 40 740 440 740 {lab=qp}
N 440 740 1040 740 {lab=qp}
N 1040 740 1160 740 {lab=qp}
N 1160 740 1360 740 {lab=qp}
N 1360 740 1640 740 {lab=qp}
N 1640 740 1840 740 {lab=qp}
N 1840 740 3040 740 {lab=qp}
N 240 680 240 750 {lab=qn}
N 640 620 640 750 {lab=qn}
N 840 620 840 750 {lab=qn}
N 1240 620 1240 750 {lab=qn}
N 1440 620 1440 750 {lab=qn}
N 1560 650 1560 750 {lab=qn}
N 1760 650 1760 750 {lab=qn}
N 240 750 640 750 {lab=qn}
N 640 750 840 750 {lab=qn}
N 840 750 1240 750 {lab=qn}
N 1240 750 1440 750 {lab=qn}
N 1440 750 1560 750 {lab=qn}
N 1560 750 1760 750 {lab=qn}
N 1760 750 3090 750 {lab=qn}
N 760 650 760 760 {lab=ip}
N 760 760 3080 760 {lab=ip}
N 850 680 850 770 {lab=tracks}
N 1050 680 1050 770 {lab=tracks}
N 2040 620 2040 770 {lab=tracks}
N 850 770 1050 770 {lab=tracks}
N 1050 770 2040 770 {lab=tracks}
N 960 650 960 780 {lab=in}
N 960 780 3060 780 {lab=in}
N 1250 680 1250 790 {lab=holds}
N 1450 680 1450 790 {lab=holds}
N 1650 680 1650 790 {lab=holds}
N 1850 680 1850 790 {lab=holds}
N 2240 620 2240 790 {lab=holds}
N 1250 790 1450 790 {lab=holds}
N 1450 790 1650 790 {lab=holds}
N 1650 790 1850 790 {lab=holds}
N 1850 790 2240 790 {lab=holds}
N 1960 650 1960 800 {lab=clkn}
N 1960 800 3100 800 {lab=clkn}
N 2050 680 2050 810 {lab=tails}
N 2250 680 2250 810 {lab=tails}
N 2440 620 2440 810 {lab=tails}
N 2050 810 2250 810 {lab=tails}
N 2250 810 2440 810 {lab=tails}
N 2160 650 2160 820 {lab=clkp}
N 2160 820 3070 820 {lab=clkp}
N 2360 650 2360 830 {lab=ibias}
N 2360 830 3050 830 {lab=ibias}
N 3040 440 3040 740 {lab=qp}
N 3050 100 3050 490 {lab=ibias}
N 3050 490 3050 830 {lab=ibias}
N 3060 410 3060 780 {lab=in}
N 3070 110 3070 460 {lab=clkp}
N 3070 460 3070 820 {lab=clkp}
N 3080 400 3080 760 {lab=ip}
N 3090 420 3090 750 {lab=qn}
N 3100 140 3100 480 {lab=clkn}
N 3100 480 3100 800 {lab=clkn}

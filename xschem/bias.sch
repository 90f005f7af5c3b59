v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch  PTAT, temperature-flat and constant-gm currents
============================================================} 0 -520 0 0 0.4 0.4 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=en}
C {opin.sym} 120 -300 0 0 {name=p2 lab=ib_vco}
C {opin.sym} 240 -300 0 0 {name=p3 lab=ib_div1}
C {opin.sym} 360 -300 0 0 {name=p4 lab=ib_div2}
C {opin.sym} 480 -300 0 0 {name=p5 lab=ib_drvi}
C {opin.sym} 600 -300 0 0 {name=p6 lab=ib_drvq}
C {opin.sym} 720 -300 0 0 {name=p7 lab=ib_sspd}
C {opin.sym} 840 -300 0 0 {name=p8 lab=ib_dz}
C {opin.sym} 960 -300 0 0 {name=p9 lab=ib_dummy}
C {iopin.sym} 1080 -300 0 0 {name=p10 lab=vdd}
C {iopin.sym} 1200 -300 0 0 {name=p11 lab=vdd25}
C {iopin.sym} 1320 -300 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {enable inverter} -60 48 0 0 0.18 0.18 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI2 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {enable inverter} 140 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 220 30 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=ML1 model=sg13_hv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {a few uA even at ss and -40 C} 340 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 420 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=ML3 model=sg13_hv_pmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {mirror shifter, no latch} 540 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 -30 0 1 {name=l8 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 620 0 0 1 {name=l9 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=ML4 model=sg13_hv_pmos w=2u l=1u ng=1 m=1 spiceprefix=X}
T {pulls xb to vdd25 when en is high} 740 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 -30 0 1 {name=l10 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=ML2 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
T {pulls xb low when en is low} 940 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=ML5 model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
T {xa = not xb} 1140 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1220 0 0 1 {name=l15 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=ML6 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
T {xa = not xb} 1340 48 0 0 0.18 0.18 {}
C {lab_pin.sym} 1420 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 290 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {unit diode, selft=0} -60 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 320 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 290 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {8 x Q1, dVbe across R1, selft=0} 140 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 220 290 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 290 0 0 {name=R1 w=1u l=8.3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.2k, 25 uA core} 340 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 400 320 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 290 0 0 {name=MC1 model=sg13_hv_nmos w=20u l=0.5u ng=2 m=1 spiceprefix=X}
T {cascode of Q2} 540 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 290 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 290 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {lifts d1 one Vbe over qb, selft=0} 740 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 290 0 0 {name=MP1 model=sg13_hv_pmos w=10u l=1u ng=2 m=1 spiceprefix=X}
T {mirror into Q4 and Q1} 940 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 290 0 1 {name=l24 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 1200 290 0 0 {name=RP1 w=0.5u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {8.2k degeneration} 1140 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 1200 260 0 0 {name=l25 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 290 0 0 {name=MP2 model=sg13_hv_pmos w=10u l=1u ng=2 m=1 spiceprefix=X}
T {mirror diode} 1340 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 1420 290 0 1 {name=l26 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 1600 290 0 0 {name=RP2 w=0.5u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {8.2k degeneration} 1540 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 1600 260 0 0 {name=l27 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/cap_cmim.sym} 1800 290 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {1.9 pF on the mirror gate} 1740 338 0 0 0.18 0.18 {}
C {lab_pin.sym} 1800 260 0 0 {name=l28 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MS1 model=sg13_hv_pmos w=2u l=2u ng=1 m=1 spiceprefix=X}
T {senses the core current} -60 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 20 600 0 1 {name=l30 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MS2 model=sg13_hv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {sense diode} 140 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 220 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MS3 model=sg13_hv_nmos w=8u l=1u ng=1 m=1 spiceprefix=X}
T {turns the start-up off, sinks over 3 x MS4} 340 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 420 630 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MS4 model=sg13_hv_pmos w=0.5u l=4u ng=1 m=1 spiceprefix=X}
T {pull-up of a few uA, above solver gmin} 540 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 570 0 1 {name=l35 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 620 600 0 1 {name=l36 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MS5 model=sg13_hv_nmos w=1u l=1u ng=1 m=1 spiceprefix=X}
T {injects into d1 until the core runs} 740 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 600 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MS10 model=sg13_hv_pmos w=0.3u l=20u ng=1 m=1 spiceprefix=X}
T {0.3 uA trickle, no zero-current state} 940 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 1020 570 0 1 {name=l38 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1020 600 0 1 {name=l39 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MD1 model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
T {disable, mirror gate to vdd25} 1140 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 570 0 1 {name=l40 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1220 600 0 1 {name=l41 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MD2 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
T {disable, clamps core bases} 1340 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 1420 630 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MD3 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
T {disable, keeps start-up off} 1540 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 1620 630 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MD6 model=sg13_hv_pmos w=1u l=0.4u ng=1 m=1 spiceprefix=X}
T {disable, CTAT gate to vdd25} 1740 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 1820 570 0 1 {name=l46 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1820 600 0 1 {name=l47 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MD7 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
T {disable, clamps the Q5 base} 1940 648 0 0 0.18 0.18 {}
C {lab_pin.sym} 2020 630 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 930 0 0 {name=MO9 model=sg13_hv_pmos w=10u l=1u ng=2 m=1 spiceprefix=X}
T {25 uA into the 2 Vbe stack} -60 978 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 930 0 1 {name=l50 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 200 930 0 0 {name=RO9 w=0.5u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {8.2k, as RP2} 140 978 0 0 0.18 0.18 {}
C {lab_pin.sym} 200 900 0 0 {name=l51 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/npn13G2.sym} 400 930 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {2 Vbe stack, apart from d1, selft=0} 340 978 0 0 0.18 0.18 {}
C {lab_pin.sym} 420 930 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 930 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {2 Vbe stack, selft=0} 540 978 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 960 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 930 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 930 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 selft=0 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
T {puts one Vbe across RC, selft=0} 740 978 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 930 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 930 0 0 {name=RC w=0.5u l=57.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k, 25 uA at 27 C} 940 978 0 0 0.18 0.18 {}
C {lab_pin.sym} 1000 960 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 930 0 0 {name=MPC model=sg13_hv_pmos w=80u l=0.5u ng=8 m=1 spiceprefix=X}
T {low Vsg keeps Q5 out of saturation} 1140 978 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 900 0 1 {name=l57 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1220 930 0 1 {name=l58 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1230 0 0 {name=MO1 model=sg13_hv_pmos w=40u l=1u ng=8 m=1 spiceprefix=X}
T {4 x MP2, 100 uA PTAT} -60 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1260 0 1 {name=l59 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 20 1230 0 1 {name=l60 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 200 1230 0 0 {name=RO1 w=2u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2k, quarter of RP2} 140 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 200 1200 0 0 {name=l61 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1230 0 0 {name=MO2 model=sg13_hv_pmos w=11.0u l=1u ng=2 m=1 spiceprefix=X}
T {1.1 x MP2, PTAT share} 340 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 420 1260 0 1 {name=l62 sig_type=std_logic lab=ib_div1}
C {lab_pin.sym} 420 1230 0 1 {name=l63 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 600 1230 0 0 {name=RO2 w=0.5u l=14.07u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7.5k} 540 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 600 1200 0 0 {name=l64 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1230 0 0 {name=MO3 model=sg13_hv_pmos w=11.0u l=1u ng=2 m=1 spiceprefix=X}
T {1.1 x MP2, PTAT share} 740 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 1260 0 1 {name=l65 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 820 1230 0 1 {name=l66 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 1000 1230 0 0 {name=RO3 w=0.5u l=14.07u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7.5k} 940 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 1000 1200 0 0 {name=l67 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1230 0 0 {name=MO4 model=sg13_hv_pmos w=11.0u l=1u ng=2 m=1 spiceprefix=X}
T {1.1 x MP2, PTAT share} 1140 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 1260 0 1 {name=l68 sig_type=std_logic lab=ib_drvi}
C {lab_pin.sym} 1220 1230 0 1 {name=l69 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 1400 1230 0 0 {name=RO4 w=0.5u l=14.07u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7.5k} 1340 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 1400 1200 0 0 {name=l70 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1230 0 0 {name=MO5 model=sg13_hv_pmos w=11.0u l=1u ng=2 m=1 spiceprefix=X}
T {1.1 x MP2, PTAT share} 1540 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 1620 1260 0 1 {name=l71 sig_type=std_logic lab=ib_drvq}
C {lab_pin.sym} 1620 1230 0 1 {name=l72 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 1800 1230 0 0 {name=RO5 w=0.5u l=14.07u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7.5k} 1740 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 1800 1200 0 0 {name=l73 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1230 0 0 {name=MO8 model=sg13_hv_pmos w=11.0u l=1u ng=2 m=1 spiceprefix=X}
T {1.1 x MP2, Q-side dummy} 1940 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 2020 1260 0 1 {name=l74 sig_type=std_logic lab=ib_dummy}
C {lab_pin.sym} 2020 1230 0 1 {name=l75 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/rppd.sym} 2200 1230 0 0 {name=RO8 w=0.5u l=14.07u model=rppd body=vss spiceprefix=X b=0 m=1}
T {7.5k} 2140 1278 0 0 0.18 0.18 {}
C {lab_pin.sym} 2200 1200 0 0 {name=l76 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MC2 model=sg13_hv_pmos w=213u l=0.5u ng=24 m=1 spiceprefix=X}
T {2.7 x MPC, flat sum of 100 uA} 340 1648 0 0 0.18 0.18 {}
C {lab_pin.sym} 420 1570 0 1 {name=l77 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 420 1600 0 1 {name=l78 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MC3 model=sg13_hv_pmos w=213u l=0.5u ng=24 m=1 spiceprefix=X}
T {2.7 x MPC} 740 1648 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 1570 0 1 {name=l79 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 820 1600 0 1 {name=l80 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MC4 model=sg13_hv_pmos w=213u l=0.5u ng=24 m=1 spiceprefix=X}
T {2.7 x MPC} 1140 1648 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l81 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1220 1600 0 1 {name=l82 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1600 0 0 {name=MC5 model=sg13_hv_pmos w=213u l=0.5u ng=24 m=1 spiceprefix=X}
T {2.7 x MPC} 1540 1648 0 0 0.18 0.18 {}
C {lab_pin.sym} 1620 1570 0 1 {name=l83 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 1620 1600 0 1 {name=l84 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1600 0 0 {name=MC8 model=sg13_hv_pmos w=213u l=0.5u ng=24 m=1 spiceprefix=X}
T {2.7 x MPC} 1940 1648 0 0 0.18 0.18 {}
C {lab_pin.sym} 2020 1570 0 1 {name=l85 sig_type=std_logic lab=vdd25}
C {lab_pin.sym} 2020 1600 0 1 {name=l86 sig_type=std_logic lab=vdd25}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=M1 model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
T {unit NMOS of the beta multiplier} -60 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 1930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=M2 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
T {K = 4, gm of M1 is 1/R2} 140 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 220 1900 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 1900 0 0 {name=R2 w=1u l=20.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets gm and 25 uA} 340 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 400 1930 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MP3 model=sg13_lv_pmos w=8u l=1u ng=1 m=1 spiceprefix=X}
T {mirror diode} 540 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 620 1870 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1900 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MP4 model=sg13_lv_pmos w=8u l=1u ng=1 m=1 spiceprefix=X}
T {mirror, same L as outputs} 740 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 820 1870 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1900 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 1900 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF, filters mirror gate} 940 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 1000 1870 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MS6 model=sg13_lv_nmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
T {injects start current} 1140 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 1220 1900 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1900 0 0 {name=MS7 model=sg13_lv_pmos w=0.15u l=2u ng=1 m=1 spiceprefix=X}
T {pull-up of a few uA} 1340 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 1420 1870 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1900 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1900 0 0 {name=MS8 model=sg13_lv_nmos w=2u l=1u ng=1 m=1 spiceprefix=X}
T {pulls suc low once the core runs} 1540 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 1620 1930 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1900 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=MS9 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
T {disable} 1740 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 1820 1930 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1900 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1900 0 0 {name=MD4 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {disable, mirror gates to vdd} 1940 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 2020 1870 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1900 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1900 0 0 {name=MD5 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
T {disable, core gate to vss} 2140 1948 0 0 0.18 0.18 {}
C {lab_pin.sym} 2220 1930 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1900 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MO6 model=sg13_lv_pmos w=16u l=1u ng=2 m=1 spiceprefix=X}
T {2 x MP3, 50 uA} -60 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 20 2230 0 1 {name=l107 sig_type=std_logic lab=ib_sspd}
C {lab_pin.sym} 20 2170 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2200 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=MO7 model=sg13_lv_pmos w=16u l=1u ng=2 m=1 spiceprefix=X}
T {2 x MP3, 50 uA} 140 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 220 2230 0 1 {name=l110 sig_type=std_logic lab=ib_dz}
C {lab_pin.sym} 220 2170 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2200 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 2200 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
T {route to the VCO} 340 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 400 2230 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2200 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
T {route to divider 1} 540 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 600 2230 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2200 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
T {route to divider 2} 740 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 800 2230 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2200 0 0 {name=C6 model=cparasitic C=50f spiceprefix=X}
T {route to driver I} 940 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 1000 2230 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2200 0 0 {name=C7 model=cparasitic C=50f spiceprefix=X}
T {route to driver Q} 1140 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 1200 2230 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2200 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
T {route to the sampler pump} 1340 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 1400 2230 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2200 0 0 {name=C9 model=cparasitic C=30f spiceprefix=X}
T {route to the helper pump} 1540 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 1600 2230 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2200 0 0 {name=C10 model=cparasitic C=50f spiceprefix=X}
T {route to the Q-side dummy divider} 1740 2248 0 0 0.18 0.18 {}
C {lab_pin.sym} 1800 2230 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_wire.sym} 40 30 0 0 {name=l121 sig_type=std_logic lab=enb}
C {lab_wire.sym} 440 -30 0 0 {name=l122 sig_type=std_logic lab=xm}
C {lab_wire.sym} 840 30 0 0 {name=l123 sig_type=std_logic lab=xb}
C {lab_wire.sym} 1240 30 0 0 {name=l124 sig_type=std_logic lab=xa}
C {lab_wire.sym} 40 260 0 0 {name=l125 sig_type=std_logic lab=qb}
C {lab_wire.sym} 240 260 0 0 {name=l126 sig_type=std_logic lab=c2}
C {lab_wire.sym} 250 320 0 0 {name=l127 sig_type=std_logic lab=e2}
C {lab_wire.sym} 640 260 0 0 {name=l128 sig_type=std_logic lab=pg}
C {lab_wire.sym} 560 290 0 0 {name=l129 sig_type=std_logic lab=d1}
C {lab_wire.sym} 1050 260 0 0 {name=l130 sig_type=std_logic lab=sp1}
C {lab_wire.sym} 1450 260 0 0 {name=l131 sig_type=std_logic lab=sp2}
C {lab_wire.sym} 40 630 0 0 {name=l132 sig_type=std_logic lab=nb}
C {lab_wire.sym} 440 570 0 0 {name=l133 sig_type=std_logic lab=su}
C {lab_wire.sym} 1840 630 0 0 {name=l134 sig_type=std_logic lab=nc}
C {lab_wire.sym} 2040 570 0 0 {name=l135 sig_type=std_logic lab=dx}
C {lab_wire.sym} 50 900 0 0 {name=l136 sig_type=std_logic lab=so9}
C {lab_wire.sym} 450 960 0 0 {name=l137 sig_type=std_logic lab=mx}
C {lab_wire.sym} 850 960 0 0 {name=l138 sig_type=std_logic lab=ec}
C {lab_wire.sym} 50 1200 0 0 {name=l139 sig_type=std_logic lab=so1}
C {lab_wire.sym} 450 1200 0 0 {name=l140 sig_type=std_logic lab=so2}
C {lab_wire.sym} 850 1200 0 0 {name=l141 sig_type=std_logic lab=so3}
C {lab_wire.sym} 1250 1200 0 0 {name=l142 sig_type=std_logic lab=so4}
C {lab_wire.sym} 1650 1200 0 0 {name=l143 sig_type=std_logic lab=so5}
C {lab_wire.sym} 2050 1200 0 0 {name=l144 sig_type=std_logic lab=so8}
C {lab_wire.sym} 40 1870 0 0 {name=l145 sig_type=std_logic lab=ng}
C {lab_wire.sym} 240 1870 0 0 {name=l146 sig_type=std_logic lab=pc}
C {lab_wire.sym} 250 1930 0 0 {name=l147 sig_type=std_logic lab=sc}
C {lab_wire.sym} 1160 1900 0 0 {name=l148 sig_type=std_logic lab=suc}
T {enable and level shift} -60 -110 0 0 0.3 0.3 {}
T {PTAT core} -60 180 0 0 0.3 0.3 {}
T {start-up and disable} -60 490 0 0 0.3 0.3 {}
T {Vbe/R branch} -60 820 0 0 0.3 0.3 {}
T {PTAT outputs} -60 1120 0 0 0.3 0.3 {}
T {CTAT shares of the CML outputs} -60 1490 0 0 0.3 0.3 {}
T {constant-gm core, 1.2 V} -60 1790 0 0 0.3 0.3 {}
T {constant-gm outputs and route loads} -60 2090 0 0 0.3 0.3 {}
T {The npn of this block run without the kit's self-heating node (selft=0).
They heat by 0.4 K at most, and their thermal nodes went to NaN in the
solver's gmin and source stepping, which stopped the operating point of decks.} 300 180 0 0 0.2 0.2 {}
N 20 30 40 30 {lab=enb}
N -20 0 -40 0 {lab=en}
N 220 -30 240 -30 {lab=enb}
N 180 0 160 0 {lab=en}
N 420 -30 440 -30 {lab=xm}
N 380 0 360 0 {lab=en}
N 620 30 640 30 {lab=xm}
N 580 0 560 0 {lab=xm}
N 820 30 840 30 {lab=xb}
N 780 0 760 0 {lab=xm}
N 1020 -30 1040 -30 {lab=xb}
N 980 0 960 0 {lab=enb}
N 1220 30 1240 30 {lab=xa}
N 1180 0 1160 0 {lab=xb}
N 1420 -30 1440 -30 {lab=xa}
N 1380 0 1360 0 {lab=xb}
N 20 260 40 260 {lab=qb}
N -20 290 -40 290 {lab=qb}
N 220 260 240 260 {lab=c2}
N 180 290 160 290 {lab=qb}
N 220 320 250 320 {lab=e2}
N 400 260 440 260 {lab=e2}
N 620 260 640 260 {lab=pg}
N 580 290 560 290 {lab=d1}
N 620 320 650 320 {lab=c2}
N 820 260 840 260 {lab=d1}
N 780 290 760 290 {lab=d1}
N 820 320 850 320 {lab=qb}
N 1020 320 1040 320 {lab=d1}
N 980 290 960 290 {lab=pg}
N 1020 260 1050 260 {lab=sp1}
N 1200 320 1240 320 {lab=sp1}
N 1420 320 1440 320 {lab=pg}
N 1380 290 1360 290 {lab=pg}
N 1420 260 1450 260 {lab=sp2}
N 1600 320 1640 320 {lab=sp2}
N 1800 320 1840 320 {lab=pg}
N 20 630 40 630 {lab=nb}
N -20 600 -40 600 {lab=pg}
N 220 570 240 570 {lab=nb}
N 180 600 160 600 {lab=nb}
N 420 570 440 570 {lab=su}
N 380 600 360 600 {lab=nb}
N 620 630 640 630 {lab=su}
N 580 600 560 600 {lab=xa}
N 820 570 840 570 {lab=pg}
N 780 600 760 600 {lab=su}
N 820 630 850 630 {lab=d1}
N 1020 630 1040 630 {lab=d1}
N 980 600 960 600 {lab=xa}
N 1220 630 1240 630 {lab=pg}
N 1180 600 1160 600 {lab=xb}
N 1420 570 1440 570 {lab=qb}
N 1380 600 1360 600 {lab=xa}
N 1620 570 1640 570 {lab=su}
N 1580 600 1560 600 {lab=xa}
N 1820 630 1840 630 {lab=nc}
N 1780 600 1760 600 {lab=xb}
N 2020 570 2040 570 {lab=dx}
N 1980 600 1960 600 {lab=xa}
N 20 960 40 960 {lab=dx}
N -20 930 -40 930 {lab=pg}
N 20 900 50 900 {lab=so9}
N 200 960 240 960 {lab=so9}
N 420 900 440 900 {lab=dx}
N 380 930 360 930 {lab=dx}
N 420 960 450 960 {lab=mx}
N 620 900 640 900 {lab=mx}
N 580 930 560 930 {lab=mx}
N 820 900 840 900 {lab=nc}
N 780 930 760 930 {lab=dx}
N 820 960 850 960 {lab=ec}
N 1000 900 1040 900 {lab=ec}
N 1220 960 1240 960 {lab=nc}
N 1180 930 1160 930 {lab=nc}
N 20 1260 40 1260 {lab=ib_vco}
N -20 1230 -40 1230 {lab=pg}
N 20 1200 50 1200 {lab=so1}
N 200 1260 240 1260 {lab=so1}
N 420 1260 440 1260 {lab=ib_div1}
N 380 1230 360 1230 {lab=pg}
N 420 1200 450 1200 {lab=so2}
N 600 1260 640 1260 {lab=so2}
N 820 1260 840 1260 {lab=ib_div2}
N 780 1230 760 1230 {lab=pg}
N 820 1200 850 1200 {lab=so3}
N 1000 1260 1040 1260 {lab=so3}
N 1220 1260 1240 1260 {lab=ib_drvi}
N 1180 1230 1160 1230 {lab=pg}
N 1220 1200 1250 1200 {lab=so4}
N 1400 1260 1440 1260 {lab=so4}
N 1620 1260 1640 1260 {lab=ib_drvq}
N 1580 1230 1560 1230 {lab=pg}
N 1620 1200 1650 1200 {lab=so5}
N 1800 1260 1840 1260 {lab=so5}
N 2020 1260 2040 1260 {lab=ib_dummy}
N 1980 1230 1960 1230 {lab=pg}
N 2020 1200 2050 1200 {lab=so8}
N 2200 1260 2240 1260 {lab=so8}
N 420 1630 440 1630 {lab=ib_div1}
N 380 1600 360 1600 {lab=nc}
N 820 1630 840 1630 {lab=ib_div2}
N 780 1600 760 1600 {lab=nc}
N 1220 1630 1240 1630 {lab=ib_drvi}
N 1180 1600 1160 1600 {lab=nc}
N 1620 1630 1640 1630 {lab=ib_drvq}
N 1580 1600 1560 1600 {lab=nc}
N 2020 1630 2040 1630 {lab=ib_dummy}
N 1980 1600 1960 1600 {lab=nc}
N 20 1870 40 1870 {lab=ng}
N -20 1900 -40 1900 {lab=ng}
N 220 1870 240 1870 {lab=pc}
N 180 1900 160 1900 {lab=ng}
N 220 1930 250 1930 {lab=sc}
N 400 1870 440 1870 {lab=sc}
N 620 1930 640 1930 {lab=pc}
N 580 1900 560 1900 {lab=pc}
N 820 1930 840 1930 {lab=ng}
N 780 1900 760 1900 {lab=pc}
N 1000 1930 1040 1930 {lab=pc}
N 1220 1870 1240 1870 {lab=pc}
N 1180 1900 1160 1900 {lab=suc}
N 1220 1930 1250 1930 {lab=ng}
N 1420 1930 1440 1930 {lab=suc}
N 1380 1900 1360 1900 {lab=enb}
N 1620 1870 1640 1870 {lab=suc}
N 1580 1900 1560 1900 {lab=ng}
N 1820 1870 1840 1870 {lab=suc}
N 1780 1900 1760 1900 {lab=enb}
N 2020 1930 2040 1930 {lab=pc}
N 1980 1900 1960 1900 {lab=en}
N 2220 1870 2240 1870 {lab=ng}
N 2180 1900 2160 1900 {lab=enb}
N 20 2230 40 2230 {lab=ib_sspd}
N -20 2200 -40 2200 {lab=pc}
N 220 2230 240 2230 {lab=ib_dz}
N 180 2200 160 2200 {lab=pc}
N 400 2170 440 2170 {lab=ib_vco}
N 600 2170 640 2170 {lab=ib_div1}
N 800 2170 840 2170 {lab=ib_div2}
N 1000 2170 1040 2170 {lab=ib_drvi}
N 1200 2170 1240 2170 {lab=ib_drvq}
N 1400 2170 1440 2170 {lab=ib_sspd}
N 1600 2170 1640 2170 {lab=ib_dz}
N 1800 2170 1840 2170 {lab=ib_dummy}
N 40 30 40 90 {lab=enb}
N 240 -30 240 90 {lab=enb}
N 960 0 960 90 {lab=enb}
N 40 90 240 90 {lab=enb}
N 240 90 960 90 {lab=enb}
N 960 90 2500 90 {lab=enb}
N -40 0 -40 100 {lab=en}
N 160 0 160 100 {lab=en}
N 360 0 360 100 {lab=en}
N -40 100 160 100 {lab=en}
N 160 100 360 100 {lab=en}
N 360 100 2540 100 {lab=en}
N 440 -30 440 110 {lab=xm}
N 640 30 640 110 {lab=xm}
N 560 0 560 110 {lab=xm}
N 760 0 760 110 {lab=xm}
N 440 110 560 110 {lab=xm}
N 560 110 640 110 {lab=xm}
N 640 110 760 110 {lab=xm}
N 840 30 840 120 {lab=xb}
N 1040 -30 1040 120 {lab=xb}
N 1160 0 1160 120 {lab=xb}
N 1360 0 1360 120 {lab=xb}
N 840 120 1040 120 {lab=xb}
N 1040 120 1160 120 {lab=xb}
N 1160 120 1360 120 {lab=xb}
N 1360 120 2530 120 {lab=xb}
N 1240 30 1240 130 {lab=xa}
N 1440 -30 1440 130 {lab=xa}
N 1240 130 1440 130 {lab=xa}
N 1440 130 2440 130 {lab=xa}
N 40 260 40 380 {lab=qb}
N -40 290 -40 380 {lab=qb}
N 160 290 160 380 {lab=qb}
N 850 320 850 380 {lab=qb}
N -40 380 40 380 {lab=qb}
N 40 380 160 380 {lab=qb}
N 160 380 850 380 {lab=qb}
N 850 380 2460 380 {lab=qb}
N 240 260 240 390 {lab=c2}
N 650 320 650 390 {lab=c2}
N 240 390 650 390 {lab=c2}
N 250 320 250 400 {lab=e2}
N 440 260 440 400 {lab=e2}
N 250 400 440 400 {lab=e2}
N 640 260 640 410 {lab=pg}
N 960 290 960 410 {lab=pg}
N 1440 320 1440 410 {lab=pg}
N 1360 290 1360 410 {lab=pg}
N 1840 320 1840 410 {lab=pg}
N 640 410 960 410 {lab=pg}
N 960 410 1360 410 {lab=pg}
N 1360 410 1440 410 {lab=pg}
N 1440 410 1840 410 {lab=pg}
N 1840 410 2520 410 {lab=pg}
N 560 290 560 420 {lab=d1}
N 840 260 840 420 {lab=d1}
N 760 290 760 420 {lab=d1}
N 1040 320 1040 420 {lab=d1}
N 560 420 760 420 {lab=d1}
N 760 420 840 420 {lab=d1}
N 840 420 1040 420 {lab=d1}
N 1040 420 2490 420 {lab=d1}
N 1050 260 1050 430 {lab=sp1}
N 1240 320 1240 430 {lab=sp1}
N 1050 430 1240 430 {lab=sp1}
N 1450 260 1450 440 {lab=sp2}
N 1640 320 1640 440 {lab=sp2}
N 1450 440 1640 440 {lab=sp2}
N 40 630 40 690 {lab=nb}
N 240 570 240 690 {lab=nb}
N 160 600 160 690 {lab=nb}
N 360 600 360 690 {lab=nb}
N 40 690 160 690 {lab=nb}
N 160 690 240 690 {lab=nb}
N 240 690 360 690 {lab=nb}
N -40 600 -40 700 {lab=pg}
N 840 570 840 700 {lab=pg}
N 1240 630 1240 700 {lab=pg}
N -40 700 840 700 {lab=pg}
N 840 700 1240 700 {lab=pg}
N 1240 700 2520 700 {lab=pg}
N 440 570 440 710 {lab=su}
N 640 630 640 710 {lab=su}
N 760 600 760 710 {lab=su}
N 1640 570 1640 710 {lab=su}
N 440 710 640 710 {lab=su}
N 640 710 760 710 {lab=su}
N 760 710 1640 710 {lab=su}
N 560 600 560 720 {lab=xa}
N 960 600 960 720 {lab=xa}
N 1360 600 1360 720 {lab=xa}
N 1560 600 1560 720 {lab=xa}
N 1960 600 1960 720 {lab=xa}
N 560 720 960 720 {lab=xa}
N 960 720 1360 720 {lab=xa}
N 1360 720 1560 720 {lab=xa}
N 1560 720 1960 720 {lab=xa}
N 1960 720 2440 720 {lab=xa}
N 850 630 850 730 {lab=d1}
N 1040 630 1040 730 {lab=d1}
N 850 730 1040 730 {lab=d1}
N 1040 730 2490 730 {lab=d1}
N 1160 600 1160 740 {lab=xb}
N 1760 600 1760 740 {lab=xb}
N 1160 740 1760 740 {lab=xb}
N 1760 740 2530 740 {lab=xb}
N 1440 570 1440 750 {lab=qb}
N 1440 750 2460 750 {lab=qb}
N 1840 630 1840 760 {lab=nc}
N 1840 760 2580 760 {lab=nc}
N 2040 570 2040 770 {lab=dx}
N 2040 770 2590 770 {lab=dx}
N 40 960 40 1020 {lab=dx}
N 440 900 440 1020 {lab=dx}
N 360 930 360 1020 {lab=dx}
N 760 930 760 1020 {lab=dx}
N 40 1020 360 1020 {lab=dx}
N 360 1020 440 1020 {lab=dx}
N 440 1020 760 1020 {lab=dx}
N 760 1020 2590 1020 {lab=dx}
N -40 930 -40 1030 {lab=pg}
N -40 1030 2520 1030 {lab=pg}
N 50 900 50 1040 {lab=so9}
N 240 960 240 1040 {lab=so9}
N 50 1040 240 1040 {lab=so9}
N 450 960 450 1050 {lab=mx}
N 640 900 640 1050 {lab=mx}
N 560 930 560 1050 {lab=mx}
N 450 1050 560 1050 {lab=mx}
N 560 1050 640 1050 {lab=mx}
N 840 900 840 1060 {lab=nc}
N 1240 960 1240 1060 {lab=nc}
N 1160 930 1160 1060 {lab=nc}
N 840 1060 1160 1060 {lab=nc}
N 1160 1060 1240 1060 {lab=nc}
N 1240 1060 2580 1060 {lab=nc}
N 850 960 850 1070 {lab=ec}
N 1040 900 1040 1070 {lab=ec}
N 850 1070 1040 1070 {lab=ec}
N 40 1260 40 1320 {lab=ib_vco}
N 40 1320 2470 1320 {lab=ib_vco}
N -40 1230 -40 1330 {lab=pg}
N 360 1230 360 1330 {lab=pg}
N 760 1230 760 1330 {lab=pg}
N 1160 1230 1160 1330 {lab=pg}
N 1560 1230 1560 1330 {lab=pg}
N 1960 1230 1960 1330 {lab=pg}
N -40 1330 360 1330 {lab=pg}
N 360 1330 760 1330 {lab=pg}
N 760 1330 1160 1330 {lab=pg}
N 1160 1330 1560 1330 {lab=pg}
N 1560 1330 1960 1330 {lab=pg}
N 1960 1330 2520 1330 {lab=pg}
N 50 1200 50 1340 {lab=so1}
N 240 1260 240 1340 {lab=so1}
N 50 1340 240 1340 {lab=so1}
N 440 1260 440 1350 {lab=ib_div1}
N 440 1350 2550 1350 {lab=ib_div1}
N 450 1200 450 1360 {lab=so2}
N 640 1260 640 1360 {lab=so2}
N 450 1360 640 1360 {lab=so2}
N 840 1260 840 1370 {lab=ib_div2}
N 840 1370 2510 1370 {lab=ib_div2}
N 850 1200 850 1380 {lab=so3}
N 1040 1260 1040 1380 {lab=so3}
N 850 1380 1040 1380 {lab=so3}
N 1240 1260 1240 1390 {lab=ib_drvi}
N 1240 1390 2480 1390 {lab=ib_drvi}
N 1250 1200 1250 1400 {lab=so4}
N 1440 1260 1440 1400 {lab=so4}
N 1250 1400 1440 1400 {lab=so4}
N 1640 1260 1640 1410 {lab=ib_drvq}
N 1640 1410 2450 1410 {lab=ib_drvq}
N 1650 1200 1650 1420 {lab=so5}
N 1840 1260 1840 1420 {lab=so5}
N 1650 1420 1840 1420 {lab=so5}
N 2040 1260 2040 1430 {lab=ib_dummy}
N 2040 1430 2570 1430 {lab=ib_dummy}
N 2050 1200 2050 1440 {lab=so8}
N 2240 1260 2240 1440 {lab=so8}
N 2050 1440 2240 1440 {lab=so8}
N 440 1630 440 1690 {lab=ib_div1}
N 440 1690 2550 1690 {lab=ib_div1}
N 360 1600 360 1700 {lab=nc}
N 760 1600 760 1700 {lab=nc}
N 1160 1600 1160 1700 {lab=nc}
N 1560 1600 1560 1700 {lab=nc}
N 1960 1600 1960 1700 {lab=nc}
N 360 1700 760 1700 {lab=nc}
N 760 1700 1160 1700 {lab=nc}
N 1160 1700 1560 1700 {lab=nc}
N 1560 1700 1960 1700 {lab=nc}
N 1960 1700 2580 1700 {lab=nc}
N 840 1630 840 1710 {lab=ib_div2}
N 840 1710 2510 1710 {lab=ib_div2}
N 1240 1630 1240 1720 {lab=ib_drvi}
N 1240 1720 2480 1720 {lab=ib_drvi}
N 1640 1630 1640 1730 {lab=ib_drvq}
N 1640 1730 2450 1730 {lab=ib_drvq}
N 2040 1630 2040 1740 {lab=ib_dummy}
N 2040 1740 2570 1740 {lab=ib_dummy}
N 40 1870 40 1990 {lab=ng}
N -40 1900 -40 1990 {lab=ng}
N 160 1900 160 1990 {lab=ng}
N 840 1930 840 1990 {lab=ng}
N 1250 1930 1250 1990 {lab=ng}
N 1560 1900 1560 1990 {lab=ng}
N 2240 1870 2240 1990 {lab=ng}
N -40 1990 40 1990 {lab=ng}
N 40 1990 160 1990 {lab=ng}
N 160 1990 840 1990 {lab=ng}
N 840 1990 1250 1990 {lab=ng}
N 1250 1990 1560 1990 {lab=ng}
N 1560 1990 2240 1990 {lab=ng}
N 240 1870 240 2000 {lab=pc}
N 640 1930 640 2000 {lab=pc}
N 560 1900 560 2000 {lab=pc}
N 760 1900 760 2000 {lab=pc}
N 1040 1930 1040 2000 {lab=pc}
N 1240 1870 1240 2000 {lab=pc}
N 2040 1930 2040 2000 {lab=pc}
N 240 2000 560 2000 {lab=pc}
N 560 2000 640 2000 {lab=pc}
N 640 2000 760 2000 {lab=pc}
N 760 2000 1040 2000 {lab=pc}
N 1040 2000 1240 2000 {lab=pc}
N 1240 2000 2040 2000 {lab=pc}
N 2040 2000 2560 2000 {lab=pc}
N 250 1930 250 2010 {lab=sc}
N 440 1870 440 2010 {lab=sc}
N 250 2010 440 2010 {lab=sc}
N 1160 1900 1160 2020 {lab=suc}
N 1440 1930 1440 2020 {lab=suc}
N 1640 1870 1640 2020 {lab=suc}
N 1840 1870 1840 2020 {lab=suc}
N 1160 2020 1440 2020 {lab=suc}
N 1440 2020 1640 2020 {lab=suc}
N 1640 2020 1840 2020 {lab=suc}
N 1360 1900 1360 2030 {lab=enb}
N 1760 1900 1760 2030 {lab=enb}
N 2160 1900 2160 2030 {lab=enb}
N 1360 2030 1760 2030 {lab=enb}
N 1760 2030 2160 2030 {lab=enb}
N 2160 2030 2500 2030 {lab=enb}
N 1960 1900 1960 2040 {lab=en}
N 1960 2040 2540 2040 {lab=en}
N 40 2230 40 2290 {lab=ib_sspd}
N 1440 2170 1440 2290 {lab=ib_sspd}
N 40 2290 1440 2290 {lab=ib_sspd}
N -40 2200 -40 2300 {lab=pc}
N 160 2200 160 2300 {lab=pc}
N -40 2300 160 2300 {lab=pc}
N 160 2300 2560 2300 {lab=pc}
N 240 2230 240 2310 {lab=ib_dz}
N 1640 2170 1640 2310 {lab=ib_dz}
N 240 2310 1640 2310 {lab=ib_dz}
N 440 2170 440 2320 {lab=ib_vco}
N 440 2320 2470 2320 {lab=ib_vco}
N 640 2170 640 2330 {lab=ib_div1}
N 640 2330 2550 2330 {lab=ib_div1}
N 840 2170 840 2340 {lab=ib_div2}
N 840 2340 2510 2340 {lab=ib_div2}
N 1040 2170 1040 2350 {lab=ib_drvi}
N 1040 2350 2480 2350 {lab=ib_drvi}
N 1240 2170 1240 2360 {lab=ib_drvq}
N 1240 2360 2450 2360 {lab=ib_drvq}
N 1840 2170 1840 2370 {lab=ib_dummy}
N 1840 2370 2570 2370 {lab=ib_dummy}
N 2440 130 2440 720 {lab=xa}
N 2450 1410 2450 1730 {lab=ib_drvq}
N 2450 1730 2450 2360 {lab=ib_drvq}
N 2460 380 2460 750 {lab=qb}
N 2470 1320 2470 2320 {lab=ib_vco}
N 2480 1390 2480 1720 {lab=ib_drvi}
N 2480 1720 2480 2350 {lab=ib_drvi}
N 2490 420 2490 730 {lab=d1}
N 2500 90 2500 2030 {lab=enb}
N 2510 1370 2510 1710 {lab=ib_div2}
N 2510 1710 2510 2340 {lab=ib_div2}
N 2520 410 2520 700 {lab=pg}
N 2520 700 2520 1030 {lab=pg}
N 2520 1030 2520 1330 {lab=pg}
N 2530 120 2530 740 {lab=xb}
N 2540 100 2540 2040 {lab=en}
N 2550 1350 2550 1690 {lab=ib_div1}
N 2550 1690 2550 2330 {lab=ib_div1}
N 2560 2000 2560 2300 {lab=pc}
N 2570 1430 2570 1740 {lab=ib_dummy}
N 2570 1740 2570 2370 {lab=ib_dummy}
N 2580 760 2580 1060 {lab=nc}
N 2580 1060 2580 1700 {lab=nc}
N 2590 770 2590 1020 {lab=dx}

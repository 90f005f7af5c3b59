v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
sspd.sch   sampling phase detector and gm pump
====================================================} 0 -400 0 0 0.5 0.5 {}
C {ipin.sym} 0 -250 0 0 {name=p0 lab=vcop}
C {ipin.sym} 120 -250 0 0 {name=p1 lab=vcon}
C {ipin.sym} 240 -250 0 0 {name=p2 lab=ck_ref}
C {ipin.sym} 360 -250 0 0 {name=p3 lab=en}
C {ipin.sym} 480 -250 0 0 {name=p4 lab=ibias}
C {opin.sym} 600 -250 0 0 {name=p5 lab=vtune}
C {iopin.sym} 720 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} 840 -250 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ck_ref}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {first track-clock inverter, P twice N} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MCAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ck_ref}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {first track-clock inverter} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MCBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives main switches and the pair park switches} 780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MCBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drives main switches and the pair park switches} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MCCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l17 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=ck_ref}
C {lab_pin.sym} 1460 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {antiphase clock inverter} 1500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MCCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=ck_ref}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {antiphase clock inverter} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MCDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 sig_type=std_logic lab=cki}
C {lab_pin.sym} 2140 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 30 0 0 {name=l27 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 2180 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {always on, matches one inverter delay} 2220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MCDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l29 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 2500 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -30 0 0 {name=l31 sig_type=std_logic lab=cki}
C {lab_pin.sym} 2540 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {always on, matches one inverter delay} 2580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CCP model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l33 sig_type=std_logic lab=vcop}
C {lab_pin.sym} 0 290 0 0 {name=l34 sig_type=std_logic lab=sp}
T {19 fF, blocks the 2.5 V tank level} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=CCN model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l35 sig_type=std_logic lab=vcon}
C {lab_pin.sym} 360 290 0 0 {name=l36 sig_type=std_logic lab=sn}
T {19 fF, blocks the 2.5 V tank level} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=RBP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 230 0 0 {name=l37 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 290 0 0 {name=l38 sig_type=std_logic lab=vcm}
T {20k, far above the hold-side reactance at 9.6 GHz} 780 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RBN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 230 0 0 {name=l39 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1080 290 0 0 {name=l40 sig_type=std_logic lab=vcm}
T {20k, far above the hold-side reactance at 9.6 GHz} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 260 0 0 {name=RVT w=0.5u l=173u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 290 0 0 {name=l42 sig_type=std_logic lab=vcm}
T {90k, vcm = vdd/4 at 10 uA} 1500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=RVB w=0.5u l=57.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 230 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1800 290 0 0 {name=l44 sig_type=std_logic lab=vss}
T {30k, vcm = vdd/4 at 10 uA} 1860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 260 0 0 {name=CVCM model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 230 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2160 290 0 0 {name=l46 sig_type=std_logic lab=vss}
T {0.5 pF, holds vcm through the clock edges} 2220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 0 {name=l47 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2500 260 0 0 {name=l48 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 2540 290 0 0 {name=l49 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2540 260 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2u, track bandwidth well above fVCO} 2580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l51 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 520 0 0 {name=l52 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 20 550 0 0 {name=l53 sig_type=std_logic lab=hn}
C {lab_pin.sym} 20 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2u, track bandwidth well above fVCO} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l55 sig_type=std_logic lab=sp}
C {lab_pin.sym} 340 520 0 0 {name=l56 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 380 550 0 0 {name=l57 sig_type=std_logic lab=dp}
C {lab_pin.sym} 380 520 0 0 {name=l58 sig_type=std_logic lab=vss}
T {same as main switch, keeps the tank load constant} 420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l59 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 520 0 0 {name=l60 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 740 550 0 0 {name=l61 sig_type=std_logic lab=dn}
C {lab_pin.sym} 740 520 0 0 {name=l62 sig_type=std_logic lab=vss}
T {same as main switch, keeps the tank load constant} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 520 0 0 {name=CHP model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 490 0 0 {name=l63 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1080 550 0 0 {name=l64 sig_type=std_logic lab=vss}
T {10 fF, kT/C about 0.6 mV} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 520 0 0 {name=CHN model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 490 0 0 {name=l65 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1440 550 0 0 {name=l66 sig_type=std_logic lab=vss}
T {10 fF, kT/C about 0.6 mV} 1500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 520 0 0 {name=CDP model=cap_cmim w=2.75u l=2.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 490 0 0 {name=l67 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1800 550 0 0 {name=l68 sig_type=std_logic lab=vss}
T {hold cap plus the gate switch junction} 1860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 520 0 0 {name=CDN model=cap_cmim w=2.75u l=2.75u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 490 0 0 {name=l69 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2160 550 0 0 {name=l70 sig_type=std_logic lab=vss}
T {hold cap plus the gate switch junction} 2220 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 520 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2500 520 0 0 {name=l72 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2540 550 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 520 0 0 {name=l74 sig_type=std_logic lab=vss}
T {receives 50 uA} 2580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MB2 l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l75 sig_type=std_logic lab=bx}
C {lab_pin.sym} -20 780 0 0 {name=l76 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 810 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l78 sig_type=std_logic lab=vss}
T {12 uA into the tail mirror} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l79 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 780 0 0 {name=l80 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 810 0 0 {name=l81 sig_type=std_logic lab=bx}
C {lab_pin.sym} 380 780 0 0 {name=l82 sig_type=std_logic lab=vss}
T {pump enable} 420 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l83 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 780 0 0 {name=l84 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 750 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 780 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {tail mirror reference} 780 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 0 {name=l87 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 780 0 0 {name=l88 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 750 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 780 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {tails off while en is low} 1140 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 780 0 0 {name=MPG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l91 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 780 0 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 1460 750 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 780 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {M8 fully off while en is low, for leakage} 1500 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MEIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l95 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 780 0 0 {name=l96 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 750 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 780 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {enable inverter} 1860 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 780 0 0 {name=MEIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 750 0 0 {name=l99 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2140 780 0 0 {name=l100 sig_type=std_logic lab=en}
C {lab_pin.sym} 2180 810 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 780 0 0 {name=l102 sig_type=std_logic lab=vss}
T {enable inverter} 2220 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 780 0 0 {name=MVC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 750 0 0 {name=l103 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2500 780 0 0 {name=l104 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2540 810 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 780 0 0 {name=l106 sig_type=std_logic lab=vss}
T {cascodes hard off while en is low, for leakage} 2580 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MTP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l107 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 1040 0 0 {name=l108 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1010 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {12 uA per side} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1040 0 0 {name=MTN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l111 sig_type=std_logic lab=tb}
C {lab_pin.sym} 340 1040 0 0 {name=l112 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 1010 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1040 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {12 uA per side} 420 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1040 0 0 {name=RDEG w=0.5u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1010 0 0 {name=l115 sig_type=std_logic lab=ta}
C {lab_pin.sym} 720 1070 0 0 {name=l116 sig_type=std_logic lab=tb}
T {9.4k, Gm follows 1/R} 780 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1040 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l117 sig_type=std_logic lab=da}
C {lab_pin.sym} 1060 1040 0 0 {name=l118 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1100 1010 0 0 {name=l119 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1100 1040 0 0 {name=l120 sig_type=std_logic lab=ta}
T {small gate to spare the held charge} 1140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1040 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l121 sig_type=std_logic lab=db}
C {lab_pin.sym} 1420 1040 0 0 {name=l122 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1460 1010 0 0 {name=l123 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1460 1040 0 0 {name=l124 sig_type=std_logic lab=tb}
T {small gate to spare the held charge} 1500 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1040 0 0 {name=MC3 l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l125 sig_type=std_logic lab=da}
C {lab_pin.sym} 1780 1040 0 0 {name=l126 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1820 1070 0 0 {name=l127 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1820 1040 0 0 {name=l128 sig_type=std_logic lab=vss}
T {hv cascode, M3 drain at the M5 drain level} 1860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1040 0 0 {name=M3 l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1010 0 0 {name=l129 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2140 1040 0 0 {name=l130 sig_type=std_logic lab=da}
C {lab_pin.sym} 2180 1070 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1040 0 0 {name=l132 sig_type=std_logic lab=vss}
T {L 2u for mirror accuracy} 2220 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 1040 0 0 {name=MC4 l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1010 0 0 {name=l133 sig_type=std_logic lab=db}
C {lab_pin.sym} 2500 1040 0 0 {name=l134 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2540 1070 0 0 {name=l135 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2540 1040 0 0 {name=l136 sig_type=std_logic lab=vss}
T {hv cascode, M4 drain at the M6 drain level} 2580 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M4 l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l137 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 1300 0 0 {name=l138 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 1330 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l140 sig_type=std_logic lab=vss}
T {L 2u for mirror accuracy} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=M5 l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 0 {name=l141 sig_type=std_logic lab=x5}
C {lab_pin.sym} 340 1300 0 0 {name=l142 sig_type=std_logic lab=da}
C {lab_pin.sym} 380 1330 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1300 0 0 {name=l144 sig_type=std_logic lab=vss}
T {sinks I(M1)} 420 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1300 0 0 {name=MC5 l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l145 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 700 1300 0 0 {name=l146 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 740 1330 0 0 {name=l147 sig_type=std_logic lab=x5}
C {lab_pin.sym} 740 1300 0 0 {name=l148 sig_type=std_logic lab=vss}
T {hv cascode, flat and low-leakage sink on vtune} 780 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=M6 l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l149 sig_type=std_logic lab=x6}
C {lab_pin.sym} 1060 1300 0 0 {name=l150 sig_type=std_logic lab=db}
C {lab_pin.sym} 1100 1330 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1300 0 0 {name=l152 sig_type=std_logic lab=vss}
T {mirrors I(M2) to the source side} 1140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1300 0 0 {name=MC6 l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 0 {name=l153 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 1300 0 0 {name=l154 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1460 1330 0 0 {name=l155 sig_type=std_logic lab=x6}
C {lab_pin.sym} 1460 1300 0 0 {name=l156 sig_type=std_logic lab=vss}
T {hv cascode, same drain level as M4} 1500 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=M7 l=1.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 0 {name=l157 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1780 1300 0 0 {name=l158 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 1270 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1300 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {wide, saturated at vtune 1.0 V} 1860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1300 0 0 {name=M8 l=1.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1330 0 0 {name=l161 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2140 1300 0 0 {name=l162 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2180 1270 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1300 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {sources I(M2), wide for vtune 1.0 V} 2220 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1300 0 0 {name=MTC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1330 0 0 {name=l165 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 2500 1300 0 0 {name=l166 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2540 1270 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1300 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {cascode bias current} 2580 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l169 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} -20 1560 0 0 {name=l170 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 20 1590 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l172 sig_type=std_logic lab=vss}
T {hv diode, vcasn tracks the hv cascodes} 60 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 0 {name=l173 sig_type=std_logic lab=hp}
C {lab_pin.sym} 340 1560 0 0 {name=l174 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 380 1590 0 0 {name=l175 sig_type=std_logic lab=gp}
C {lab_pin.sym} 380 1560 0 0 {name=l176 sig_type=std_logic lab=vss}
T {held value to the pair in hold} 420 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l177 sig_type=std_logic lab=hn}
C {lab_pin.sym} 700 1560 0 0 {name=l178 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 740 1590 0 0 {name=l179 sig_type=std_logic lab=gn}
C {lab_pin.sym} 740 1560 0 0 {name=l180 sig_type=std_logic lab=vss}
T {held value to the pair in hold} 780 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=MQP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 0 {name=l181 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1060 1560 0 0 {name=l182 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1100 1590 0 0 {name=l183 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 1560 0 0 {name=l184 sig_type=std_logic lab=vss}
T {pair parked at vcm in track} 1140 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1560 0 0 {name=MQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 0 {name=l185 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1420 1560 0 0 {name=l186 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1460 1590 0 0 {name=l187 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1460 1560 0 0 {name=l188 sig_type=std_logic lab=vss}
T {pair parked at vcm in track} 1500 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1560 0 0 {name=CWSP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1530 0 0 {name=l189 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1800 1590 0 0 {name=l190 sig_type=std_logic lab=vss}
T {estimated wire load} 1860 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 1560 0 0 {name=CWSN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 1530 0 0 {name=l191 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2160 1590 0 0 {name=l192 sig_type=std_logic lab=vss}
T {estimated wire load} 2220 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1560 0 0 {name=CWHP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 1530 0 0 {name=l193 sig_type=std_logic lab=hp}
C {lab_pin.sym} 2520 1590 0 0 {name=l194 sig_type=std_logic lab=vss}
T {estimated wire load} 2580 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CWHN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l195 sig_type=std_logic lab=hn}
C {lab_pin.sym} 0 1850 0 0 {name=l196 sig_type=std_logic lab=vss}
T {estimated wire load} 60 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1820 0 0 {name=CWCT model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 1790 0 0 {name=l197 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 360 1850 0 0 {name=l198 sig_type=std_logic lab=vss}
T {estimated wire load} 420 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1820 0 0 {name=CWCC model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l199 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 720 1850 0 0 {name=l200 sig_type=std_logic lab=vss}
T {estimated wire load} 780 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1820 0 0 {name=CWGP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1080 1790 0 0 {name=l201 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1080 1850 0 0 {name=l202 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1820 0 0 {name=CWGN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 1790 0 0 {name=l203 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1440 1850 0 0 {name=l204 sig_type=std_logic lab=vss}
T {estimated wire load} 1500 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1820 0 0 {name=CWVT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1790 0 0 {name=l205 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1800 1850 0 0 {name=l206 sig_type=std_logic lab=vss}
T {estimated wire load} 1860 1760 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dzpump.sch  dead-zone gate and helper charge pump
============================================================} -400 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {lab_pin.sym} -300 0 0 0 {name=l2 sig_type=std_logic lab=up}
C {ipin.sym} -300 40 0 0 {name=p3 lab=dn}
C {lab_pin.sym} -300 40 0 0 {name=l4 sig_type=std_logic lab=dn}
C {ipin.sym} -300 80 0 0 {name=p5 lab=en}
C {lab_pin.sym} -300 80 0 0 {name=l6 sig_type=std_logic lab=en}
C {ipin.sym} -300 120 0 0 {name=p7 lab=clr}
C {lab_pin.sym} -300 120 0 0 {name=l8 sig_type=std_logic lab=clr}
C {iopin.sym} -300 160 0 0 {name=p9 lab=vtune}
C {lab_pin.sym} -300 160 0 0 {name=l10 sig_type=std_logic lab=vtune}
C {opin.sym} -300 200 0 0 {name=p11 lab=flag}
C {lab_pin.sym} -300 200 0 0 {name=l12 sig_type=std_logic lab=flag}
C {iopin.sym} -300 240 0 0 {name=p13 lab=ibias}
C {lab_pin.sym} -300 240 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {iopin.sym} -300 280 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} -300 280 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p17 lab=vss}
C {lab_pin.sym} -300 320 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -250 0 0 0 {name=xupin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 0 0 0 {name=l19 sig_type=std_logic lab=up}
C {lab_pin.sym} -210 0 0 0 {name=l20 sig_type=std_logic lab=up_sharp}
T {xupin sharpens the pfd output edge, which sets the narrowest pulse the gate passes} -310 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 0 0 0 {name=xupand VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l21 sig_type=std_logic lab=up_sharp}
C {lab_pin.sym} -60 20 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 0 0 0 {name=l23 sig_type=std_logic lab=up_r1}
T {xupand replica of the pfd reset gate, also takes en} -60 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 350 0 0 0 {name=xupbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 0 0 0 {name=l24 sig_type=std_logic lab=up_r1}
C {lab_pin.sym} 390 0 0 0 {name=l25 sig_type=std_logic lab=up_r3}
T {xupbuf replica of the pfd reset delay} 290 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 0 0 0 {name=xupnor VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -20 0 0 {name=l26 sig_type=std_logic lab=up_r3}
C {lab_pin.sym} 540 20 0 0 {name=l27 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 660 0 0 0 {name=l28 sig_type=std_logic lab=up_reset_n}
T {xupnor replica of the reset driver, holds the replica reset while en is low so that it is armed when en rises} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 250 0 0 {name=Cupr model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l29 sig_type=std_logic lab=up_reset_n}
C {lab_pin.sym} 600 280 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Cupr stands for the second RESET_B pin in the pfd} 540 310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 850 200 0 0 {name=xuprearm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 200 0 0 {name=l31 sig_type=std_logic lab=up_reset_n}
C {lab_pin.sym} 890 200 0 0 {name=l32 sig_type=std_logic lab=up_clock}
T {xuprearm clocks the replica high again after its reset, late enough to keep the clock high through the reset} 790 260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 0 0 0 {name=xupflop VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 -20 0 0 {name=l33 sig_type=std_logic lab=up_clock}
C {lab_pin.sym} 1060 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 20 0 0 {name=l35 sig_type=std_logic lab=up_reset_n}
C {lab_pin.sym} 1240 -20 0 0 {name=l36 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1240 0 0 0 {name=l37 sig_type=std_logic lab=up_q_n}
T {xupflop replica of RESET_B to Q in the pfd flip-flops, Q_N drives the window} 1090 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1450 0 0 0 {name=xupinv1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 0 0 0 {name=l38 sig_type=std_logic lab=up_q_n}
C {lab_pin.sym} 1490 0 0 0 {name=l39 sig_type=std_logic lab=up_drive}
T {xupinv1 keeps the window load off the weak Q_N output} 1390 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 0 0 0 {name=Rup w=0.5u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -30 0 0 {name=l40 sig_type=std_logic lab=up_drive}
C {lab_pin.sym} 1650 30 0 0 {name=l41 sig_type=std_logic lab=up_win}
T {Rup and Cupw add the part of the window that holds over corners} 1590 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=Cupw model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l42 sig_type=std_logic lab=up_win}
C {lab_pin.sym} 1800 130 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 0 0 0 {name=xupinv2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 0 0 0 {name=l44 sig_type=std_logic lab=up_win}
C {lab_pin.sym} 2040 0 0 0 {name=l45 sig_type=std_logic lab=up_late}
T {xupinv2 squares up the window edge} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2400 0 0 0 {name=xupgate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 -20 0 0 {name=l46 sig_type=std_logic lab=up_sharp}
C {lab_pin.sym} 2340 20 0 0 {name=l47 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 2460 0 0 0 {name=l48 sig_type=std_logic lab=up_fire_n}
T {xupgate passes the part of up beyond the window} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -250 600 0 0 {name=xdnin VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -290 600 0 0 {name=l49 sig_type=std_logic lab=dn}
C {lab_pin.sym} -210 600 0 0 {name=l50 sig_type=std_logic lab=dn_sharp}
T {xdnin sharpens the pfd output edge, which sets the narrowest pulse the gate passes} -310 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 600 0 0 {name=xdnand VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 580 0 0 {name=l51 sig_type=std_logic lab=dn_sharp}
C {lab_pin.sym} -60 620 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 60 600 0 0 {name=l53 sig_type=std_logic lab=dn_r1}
T {xdnand replica of the pfd reset gate, also takes en} -60 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 350 600 0 0 {name=xdnbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 310 600 0 0 {name=l54 sig_type=std_logic lab=dn_r1}
C {lab_pin.sym} 390 600 0 0 {name=l55 sig_type=std_logic lab=dn_r3}
T {xdnbuf replica of the pfd reset delay} 290 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 600 0 0 {name=xdnnor VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 580 0 0 {name=l56 sig_type=std_logic lab=dn_r3}
C {lab_pin.sym} 540 620 0 0 {name=l57 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 660 600 0 0 {name=l58 sig_type=std_logic lab=dn_reset_n}
T {xdnnor replica of the reset driver, holds the replica reset while en is low so that it is armed when en rises} 540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 850 0 0 {name=Cdnr model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 820 0 0 {name=l59 sig_type=std_logic lab=dn_reset_n}
C {lab_pin.sym} 600 880 0 0 {name=l60 sig_type=std_logic lab=vss}
T {Cdnr stands for the second RESET_B pin in the pfd} 540 910 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 850 800 0 0 {name=xdnrearm VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 800 0 0 {name=l61 sig_type=std_logic lab=dn_reset_n}
C {lab_pin.sym} 890 800 0 0 {name=l62 sig_type=std_logic lab=dn_clock}
T {xdnrearm clocks the replica high again after its reset, late enough to keep the clock high through the reset} 790 860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 600 0 0 {name=xdnflop VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 580 0 0 {name=l63 sig_type=std_logic lab=dn_clock}
C {lab_pin.sym} 1060 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 620 0 0 {name=l65 sig_type=std_logic lab=dn_reset_n}
C {lab_pin.sym} 1240 580 0 0 {name=l66 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 1240 600 0 0 {name=l67 sig_type=std_logic lab=dn_q_n}
T {xdnflop replica of RESET_B to Q in the pfd flip-flops, Q_N drives the window} 1090 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1450 600 0 0 {name=xdninv1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 600 0 0 {name=l68 sig_type=std_logic lab=dn_q_n}
C {lab_pin.sym} 1490 600 0 0 {name=l69 sig_type=std_logic lab=dn_drive}
T {xdninv1 keeps the window load off the weak Q_N output} 1390 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 600 0 0 {name=Rdn w=0.5u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 570 0 0 {name=l70 sig_type=std_logic lab=dn_drive}
C {lab_pin.sym} 1650 630 0 0 {name=l71 sig_type=std_logic lab=dn_win}
T {Rdn and Cdnw add the part of the window that holds over corners} 1590 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=Cdnw model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l72 sig_type=std_logic lab=dn_win}
C {lab_pin.sym} 1800 730 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 600 0 0 {name=xdninv2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1960 600 0 0 {name=l74 sig_type=std_logic lab=dn_win}
C {lab_pin.sym} 2040 600 0 0 {name=l75 sig_type=std_logic lab=dn_late}
T {xdninv2 squares up the window edge} 1940 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2400 600 0 0 {name=xdngate VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 580 0 0 {name=l76 sig_type=std_logic lab=dn_sharp}
C {lab_pin.sym} 2340 620 0 0 {name=l77 sig_type=std_logic lab=dn_late}
C {lab_pin.sym} 2460 600 0 0 {name=l78 sig_type=std_logic lab=dn_fire_n}
T {xdngate passes the part of dn beyond the window} 2340 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 1200 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 1200 0 0 {name=l79 sig_type=std_logic lab=en}
C {lab_pin.sym} 2440 1200 0 0 {name=l80 sig_type=std_logic lab=en_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2700 0 0 0 {name=xupdrv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2660 0 0 0 {name=l81 sig_type=std_logic lab=up_fire_n}
C {lab_pin.sym} 2740 0 0 0 {name=l82 sig_type=std_logic lab=up_fire}
T {xupdrv and xupen drive and enable the PMOS switch, no series PMOS on the fast edge} 2640 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2950 0 0 0 {name=xupen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2890 -20 0 0 {name=l83 sig_type=std_logic lab=up_fire}
C {lab_pin.sym} 2890 20 0 0 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 3010 0 0 0 {name=l85 sig_type=std_logic lab=up_on_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2950 300 0 0 {name=xupon VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2910 300 0 0 {name=l86 sig_type=std_logic lab=up_on_n}
C {lab_pin.sym} 2990 300 0 0 {name=l87 sig_type=std_logic lab=up_on}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2700 600 0 0 {name=xdnen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2640 580 0 0 {name=l88 sig_type=std_logic lab=dn_fire_n}
C {lab_pin.sym} 2640 620 0 0 {name=l89 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2760 600 0 0 {name=l90 sig_type=std_logic lab=dn_on}
T {xdnen enables and drives the NMOS switch} 2640 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2700 1300 0 0 {name=xfire VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2640 1280 0 0 {name=l91 sig_type=std_logic lab=up_on}
C {lab_pin.sym} 2640 1320 0 0 {name=l92 sig_type=std_logic lab=dn_on}
C {lab_pin.sym} 2760 1300 0 0 {name=l93 sig_type=std_logic lab=fire}
T {xfire either pump switch on} 2640 1360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2700 1500 0 0 {name=xclr VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2660 1500 0 0 {name=l94 sig_type=std_logic lab=clr}
C {lab_pin.sym} 2740 1500 0 0 {name=l95 sig_type=std_logic lab=clr_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3000 1300 0 0 {name=xflag VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2910 1280 0 0 {name=l96 sig_type=std_logic lab=fire}
C {lab_pin.sym} 2910 1300 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2910 1320 0 0 {name=l98 sig_type=std_logic lab=clr_n}
C {lab_pin.sym} 3090 1280 0 0 {name=l99 sig_type=std_logic lab=flag}
C {lab_pin.sym} 3090 1300 0 0 {name=l100 sig_type=std_logic lab=flag_n}
T {xflag sticky flag, set by any pump pulse} 2940 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1000 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 970 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3380 1000 0 0 {name=l102 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3420 1030 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
T {M1 diode for 50 uA ibias} 3340 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 1300 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1270 0 0 {name=l105 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3400 1330 0 0 {name=l106 sig_type=std_logic lab=vss}
T {C1 holds the mirror gate against switch kick} 3340 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1000 0 0 {name=M2 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 0 {name=l107 sig_type=std_logic lab=sink}
C {lab_pin.sym} 3680 1000 0 0 {name=l108 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3720 1030 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 1000 0 0 {name=l110 sig_type=std_logic lab=vss}
T {M2 400 uA sink, 8 times M1} 3640 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 700 0 0 {name=M3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 670 0 0 {name=l111 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3680 700 0 0 {name=l112 sig_type=std_logic lab=dn_on}
C {lab_pin.sym} 3720 730 0 0 {name=l113 sig_type=std_logic lab=sink}
C {lab_pin.sym} 3720 700 0 0 {name=l114 sig_type=std_logic lab=vss}
T {M3 dn switch} 3640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1000 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 970 0 0 {name=l115 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3980 1000 0 0 {name=l116 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4020 1030 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1000 0 0 {name=l118 sig_type=std_logic lab=vss}
T {M4 50 uA into the PMOS diode} 3940 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 400 0 0 {name=M5 l=1u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 370 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 400 0 0 {name=l120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4320 430 0 0 {name=l121 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4320 400 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {M5 PMOS diode} 4240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4300 100 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 4300 70 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 130 0 0 {name=l124 sig_type=std_logic lab=pbias}
T {C2 holds the PMOS gate against switch kick} 4240 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 400 0 0 {name=M6 l=1u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 370 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 400 0 0 {name=l126 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4620 430 0 0 {name=l127 sig_type=std_logic lab=source}
C {lab_pin.sym} 4620 400 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {M6 400 uA source, 8 times M5} 4540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 700 0 0 {name=M7 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 670 0 0 {name=l129 sig_type=std_logic lab=source}
C {lab_pin.sym} 4580 700 0 0 {name=l130 sig_type=std_logic lab=up_on_n}
C {lab_pin.sym} 4620 730 0 0 {name=l131 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 4620 700 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {M7 up switch} 4540 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4900 700 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4900 670 0 0 {name=l133 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 4900 730 0 0 {name=l134 sig_type=std_logic lab=vss}
T {C3 vtune wire} 4840 760 0 0 0.2 0.2 {}

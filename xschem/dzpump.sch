v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dzpump.sch  dead-zone gate and steered helper pump
============================================================} -300 -1300 0 0 0.4 0.4 {}
N 3870 60 3870 20 {lab=bln}
N 3870 60 3920 60 {lab=bln}
N 3920 60 3920 130 {lab=bln}
N 3920 60 3920 50 {lab=bln}
N 3920 50 3930 50 {lab=bln}
N 3930 50 3930 20 {lab=bln}
N 3930 20 4080 20 {lab=bln}
N 3870 20 3880 20 {lab=bln}
N 4380 -20 4230 -20 {lab=blp}
N 4170 -60 4220 -60 {lab=blp}
N 4170 -60 4170 -20 {lab=blp}
N 4220 -60 4220 -50 {lab=blp}
N 4220 -60 4220 -130 {lab=blp}
N 4220 -50 4230 -50 {lab=blp}
N 4230 -50 4230 -20 {lab=blp}
N 4170 -20 4180 -20 {lab=blp}
N 4020 200 4120 200 {lab=bsn}
N 4020 200 4020 270 {lab=bsn}
N 4020 200 4020 190 {lab=bsn}
N 4120 190 4120 200 {lab=bsn}
N 3920 190 4020 190 {lab=bsn}
N 4320 -270 4320 -200 {lab=bsp}
N 4420 -200 4420 -190 {lab=bsp}
N 4420 -200 4320 -200 {lab=bsp}
N 4320 -200 4320 -190 {lab=bsp}
N 4320 -190 4220 -190 {lab=bsp}
N 1240 150 1250 150 {lab=clr_n}
N 1250 150 1250 20 {lab=clr_n}
N 1250 20 1410 20 {lab=clr_n}
N 1090 580 1090 880 {lab=dn_clock}
N 1090 580 1110 580 {lab=dn_clock}
N 1080 880 1090 880 {lab=dn_clock}
N 2550 300 2550 250 {lab=dn_comp}
N 2550 300 3580 300 {lab=dn_comp}
N 2550 250 2540 250 {lab=dn_comp}
N 1580 600 1480 600 {lab=dn_drive}
N 1580 600 1580 610 {lab=dn_drive}
N 2420 580 2120 580 {lab=dn_fire_n}
N 2120 580 2120 600 {lab=dn_fire_n}
N 2120 600 2100 600 {lab=dn_fire_n}
N 1870 620 1980 620 {lab=dn_late}
N 1870 620 1870 600 {lab=dn_late}
N 1870 600 1860 600 {lab=dn_late}
N 1130 80 1130 -130 {lab=dn_on}
N 1130 80 2400 80 {lab=dn_on}
N 2400 80 2420 80 {lab=dn_on}
N 2400 80 2400 230 {lab=dn_on}
N 2430 520 2430 400 {lab=dn_on}
N 2430 520 2430 550 {lab=dn_on}
N 2430 520 3580 520 {lab=dn_on}
N 2430 550 2550 550 {lab=dn_on}
N 2430 400 2400 400 {lab=dn_on}
N 2430 400 2440 400 {lab=dn_on}
N 2550 550 2550 600 {lab=dn_on}
N 2420 230 2400 230 {lab=dn_on}
N 1130 -130 1140 -130 {lab=dn_on}
N 2540 600 2550 600 {lab=dn_on}
N 2400 400 2400 230 {lab=dn_on}
N 2520 400 3630 400 {lab=dn_on_n}
N 3630 400 3630 520 {lab=dn_on_n}
N 3760 520 3630 520 {lab=dn_on_n}
N 1400 600 1290 600 {lab=dn_q_n}
N 280 600 400 600 {lab=dn_r1}
N 490 600 490 580 {lab=dn_r3}
N 490 600 480 600 {lab=dn_r3}
N 600 580 490 580 {lab=dn_r3}
N 780 600 780 620 {lab=dn_reset_n}
N 780 600 720 600 {lab=dn_reset_n}
N 780 620 1110 620 {lab=dn_reset_n}
N 780 620 780 700 {lab=dn_reset_n}
N 800 700 780 700 {lab=dn_reset_n}
N 800 700 800 740 {lab=dn_reset_n}
N 800 740 800 880 {lab=dn_reset_n}
N 800 880 840 880 {lab=dn_reset_n}
N 920 880 1000 880 {lab=dn_delay}
N 780 700 780 710 {lab=dn_reset_n}
N 50 580 150 580 {lab=dn_sharp}
N 50 580 50 600 {lab=dn_sharp}
N 150 580 150 540 {lab=dn_sharp}
N 150 580 160 580 {lab=dn_sharp}
N 50 600 40 600 {lab=dn_sharp}
N 1870 540 1870 580 {lab=dn_sharp}
N 1870 540 150 540 {lab=dn_sharp}
N 1980 580 1870 580 {lab=dn_sharp}
N 1680 730 1680 680 {lab=dn_win}
N 1780 600 1680 600 {lab=dn_win}
N 1680 600 1680 680 {lab=dn_win}
N 1680 680 1580 680 {lab=dn_win}
N 1580 670 1580 680 {lab=dn_win}
N 4560 -50 4560 -30 {lab=dummy}
N 4560 -50 4420 -50 {lab=dummy}
N 4420 -50 4420 -120 {lab=dummy}
N 3800 490 4070 490 {lab=dummy}
N 4130 -200 4130 -490 {lab=dummy}
N 4130 -200 4130 -120 {lab=dummy}
N 4130 -200 4230 -200 {lab=dummy}
N 4420 -130 4420 -120 {lab=dummy}
N 4420 -120 4130 -120 {lab=dummy}
N 3800 -490 4130 -490 {lab=dummy}
N 4230 -200 4230 -160 {lab=dummy}
N 4120 50 4130 50 {lab=dummy}
N 4120 50 4120 120 {lab=dummy}
N 4130 50 4130 -120 {lab=dummy}
N 4070 160 4070 490 {lab=dummy}
N 4070 160 4070 120 {lab=dummy}
N 4070 160 4080 160 {lab=dummy}
N 4380 -160 4230 -160 {lab=dummy}
N 4120 120 4070 120 {lab=dummy}
N 4120 120 4120 130 {lab=dummy}
N 2410 270 2420 270 {lab=en_n}
N 2410 270 2410 620 {lab=en_n}
N 2410 270 2410 120 {lab=en_n}
N 260 0 590 0 {lab=en_n}
N 2410 620 2420 620 {lab=en_n}
N 2410 620 2110 620 {lab=en_n}
N 2410 120 2410 -80 {lab=en_n}
N 2410 120 2420 120 {lab=en_n}
N 590 620 590 550 {lab=en_n}
N 590 620 600 620 {lab=en_n}
N 590 550 590 0 {lab=en_n}
N 590 550 2110 550 {lab=en_n}
N 590 -580 600 -580 {lab=en_n}
N 590 -580 590 0 {lab=en_n}
N 2110 550 2110 620 {lab=en_n}
N 2410 -80 2420 -80 {lab=en_n}
N 1260 -150 1270 -150 {lab=fire}
N 1270 -150 1270 -20 {lab=fire}
N 1410 -20 1270 -20 {lab=fire}
N 3090 -100 2540 -100 {lab=n_run}
N 3090 -100 3090 820 {lab=n_run}
N 3090 820 3400 820 {lab=n_run}
N 3440 730 3440 790 {lab=nfoot}
N 2920 730 2920 790 {lab=nsrc1}
N 3080 790 3080 730 {lab=nsrc4}
N 3440 670 3620 670 {lab=ntail}
N 3800 560 3620 560 {lab=ntail}
N 3800 560 3800 550 {lab=ntail}
N 3620 670 3620 560 {lab=ntail}
N 3620 560 3620 550 {lab=ntail}
N 3250 100 3250 -820 {lab=p_run_n}
N 3250 100 2540 100 {lab=p_run_n}
N 3400 -820 3250 -820 {lab=p_run_n}
N 3260 -700 3400 -700 {lab=pbias}
N 3260 -700 3260 -670 {lab=pbias}
N 3260 -670 3240 -670 {lab=pbias}
N 3100 670 3100 -260 {lab=pbias}
N 3100 670 3080 670 {lab=pbias}
N 3200 -700 3100 -700 {lab=pbias}
N 3640 -260 3100 -260 {lab=pbias}
N 3640 -260 3640 -300 {lab=pbias}
N 3640 -300 4280 -300 {lab=pbias}
N 3100 -700 3100 -660 {lab=pbias}
N 3100 -700 3100 -730 {lab=pbias}
N 3240 -670 3240 -660 {lab=pbias}
N 3240 -660 3100 -660 {lab=pbias}
N 3100 -660 3100 -260 {lab=pbias}
N 3440 -790 3440 -730 {lab=pfoot}
N 3240 -790 3240 -730 {lab=psrc5}
N 3620 -550 3630 -550 {lab=ptail}
N 3620 -550 3620 -560 {lab=ptail}
N 3630 -550 3630 -520 {lab=ptail}
N 3620 -670 3620 -560 {lab=ptail}
N 3620 -670 3440 -670 {lab=ptail}
N 3620 -300 3630 -300 {lab=ptail}
N 3630 -300 3630 -520 {lab=ptail}
N 3630 -520 3620 -520 {lab=ptail}
N 3810 -550 3810 -520 {lab=ptail}
N 3810 -550 3800 -550 {lab=ptail}
N 3800 -550 3800 -560 {lab=ptail}
N 3810 -520 3800 -520 {lab=ptail}
N 3800 -560 3620 -560 {lab=ptail}
N 1090 -880 1090 -620 {lab=up_clock}
N 1090 -620 1110 -620 {lab=up_clock}
N 1080 -880 1090 -880 {lab=up_clock}
N 2560 -300 2560 -250 {lab=up_comp}
N 2560 -300 3580 -300 {lab=up_comp}
N 2560 -250 2540 -250 {lab=up_comp}
N 1480 -600 1580 -600 {lab=up_drive}
N 1580 -600 1580 -590 {lab=up_drive}
N 2310 -620 2420 -620 {lab=up_fire}
N 2310 -620 2310 -600 {lab=up_fire}
N 2300 -600 2310 -600 {lab=up_fire}
N 2220 -600 2100 -600 {lab=up_fire_n}
N 1860 -600 1870 -600 {lab=up_late}
N 1870 -600 1870 -580 {lab=up_late}
N 1870 -580 1980 -580 {lab=up_late}
N 2410 -120 2420 -120 {lab=up_on}
N 2410 -120 2410 -200 {lab=up_on}
N 3640 -520 3760 -520 {lab=up_on}
N 3640 -520 3640 -400 {lab=up_on}
N 2550 -400 2550 -200 {lab=up_on}
N 2550 -400 2520 -400 {lab=up_on}
N 2550 -400 3640 -400 {lab=up_on}
N 1130 -200 2410 -200 {lab=up_on}
N 1130 -200 1130 -170 {lab=up_on}
N 2410 -200 2550 -200 {lab=up_on}
N 1130 -170 1140 -170 {lab=up_on}
N 2430 -550 2430 -520 {lab=up_on_n}
N 2430 -550 2550 -550 {lab=up_on_n}
N 3580 -520 2430 -520 {lab=up_on_n}
N 2410 -400 2410 -270 {lab=up_on_n}
N 2410 -400 2430 -400 {lab=up_on_n}
N 2430 -520 2430 -400 {lab=up_on_n}
N 2410 -270 2420 -270 {lab=up_on_n}
N 2540 -600 2550 -600 {lab=up_on_n}
N 2550 -600 2550 -550 {lab=up_on_n}
N 2430 -400 2440 -400 {lab=up_on_n}
N 1400 -600 1290 -600 {lab=up_q_n}
N 280 -600 400 -600 {lab=up_r1}
N 490 -620 600 -620 {lab=up_r3}
N 490 -620 490 -600 {lab=up_r3}
N 480 -600 490 -600 {lab=up_r3}
N 730 -580 730 -600 {lab=up_reset_n}
N 730 -580 1110 -580 {lab=up_reset_n}
N 730 -600 730 -780 {lab=up_reset_n}
N 730 -600 720 -600 {lab=up_reset_n}
N 800 -780 800 -880 {lab=up_reset_n}
N 800 -880 840 -880 {lab=up_reset_n}
N 920 -880 1000 -880 {lab=up_delay}
N 800 -780 780 -780 {lab=up_reset_n}
N 780 -780 730 -780 {lab=up_reset_n}
N 780 -780 780 -770 {lab=up_reset_n}
N 150 -650 1870 -650 {lab=up_sharp}
N 150 -650 150 -620 {lab=up_sharp}
N 1870 -650 1870 -620 {lab=up_sharp}
N 1870 -620 1980 -620 {lab=up_sharp}
N 150 -620 160 -620 {lab=up_sharp}
N 150 -620 50 -620 {lab=up_sharp}
N 40 -600 50 -600 {lab=up_sharp}
N 50 -600 50 -620 {lab=up_sharp}
N 1600 -520 1600 -600 {lab=up_win}
N 1600 -520 1580 -520 {lab=up_win}
N 1660 -600 1660 -800 {lab=up_win}
N 1660 -600 1600 -600 {lab=up_win}
N 1660 -600 1780 -600 {lab=up_win}
N 1580 -520 1580 -530 {lab=up_win}
N 1680 -800 1660 -800 {lab=up_win}
N 1680 -800 1680 -790 {lab=up_win}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 -600 0 0 {name=xupin VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 220 -600 0 0 {name=xupand VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 440 -600 0 0 {name=xupbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 660 -600 0 0 {name=xupnor VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 780 -740 0 0 {name=Cupr model=cparasitic C=6f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 880 -880 0 0 {name=xuprearm VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1040 -880 0 0 {name=xuprearm2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 -600 0 0 {name=xupflop VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 -600 0 0 {name=xupinv1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 1580 -560 0 0 {name=Rup w=0.5u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1680 -760 0 0 {name=Cupw model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1820 -600 0 0 {name=xupinv2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2040 -600 0 0 {name=xupgate VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 600 0 0 {name=xdnin VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 220 600 0 0 {name=xdnand VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 440 600 0 0 {name=xdnbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 660 600 0 0 {name=xdnnor VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 780 740 0 0 {name=Cdnr model=cparasitic C=6f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 880 880 0 0 {name=xdnrearm VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1040 880 0 0 {name=xdnrearm2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 600 0 0 {name=xdnflop VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 600 0 0 {name=xdninv1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/rppd.sym} 1580 640 0 0 {name=Rdn w=0.5u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1680 760 0 0 {name=Cdnw model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1820 600 0 0 {name=xdninv2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2040 600 0 0 {name=xdngate VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 220 0 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2260 -600 0 0 {name=xupdrv VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2480 -600 0 0 {name=xupen VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2480 -400 0 0 {name=xupon VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2480 -250 0 0 {name=xupcomp VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2480 600 0 0 {name=xdnen VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2480 400 0 0 {name=xdnon_n VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2480 250 0 0 {name=xdncomp VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2480 -100 0 0 {name=xrun_n VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_2.sym} 2480 100 0 0 {name=xrun_p VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1200 -150 0 0 {name=xfire VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 150 0 0 {name=xclr VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 0 0 0 {name=xflag VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 700 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 820 0 0 {name=MR1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2780 760 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 700 0 0 {name=M4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 820 0 0 {name=MR4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -820 0 0 {name=MR5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -700 0 0 {name=M5 l=0.5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3100 -760 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -820 0 0 {name=MCP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -700 0 0 {name=M6 l=0.5u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -520 0 0 {name=MUP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 -520 0 0 {name=MUD l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MCU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MCD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 520 0 0 {name=MDN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 520 0 0 {name=MDD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 700 0 0 {name=M2 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 820 0 0 {name=MCN l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3520 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=MBTN l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 160 0 0 {name=MBN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 160 0 0 {name=MBN2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 20 0 0 {name=MBL1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 20 0 0 {name=MBL2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -300 0 0 {name=MBTP l=0.5u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -160 0 0 {name=MBP1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -160 0 0 {name=MBP2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -20 0 0 {name=MBM1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -20 0 0 {name=MBM2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4560 0 0 0 {name=CD model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -40 -600 0 0 {name=l1 sig_type=std_logic lab=up}
C {lab_pin.sym} -40 600 0 0 {name=l2 sig_type=std_logic lab=dn}
C {lab_pin.sym} 160 -580 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 160 620 0 0 {name=l4 sig_type=std_logic lab=en}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 780 -710 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 770 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1110 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1110 600 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 150 0 0 {name=l10 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1410 0 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1590 -20 0 1 {name=l12 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1680 -730 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 790 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -580 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 -230 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 2780 730 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2780 790 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 700 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2880 820 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 670 0 1 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2920 700 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 820 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 850 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3040 700 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3040 820 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3080 700 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 820 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 850 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 -790 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 -820 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 -850 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 -820 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 -700 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3400 700 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3440 -850 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 -820 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 -700 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3440 700 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3440 820 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3440 850 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 -30 0 0 {name=l42 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3520 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 -490 0 1 {name=l44 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3620 -330 0 1 {name=l45 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3620 -270 0 1 {name=l46 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3620 270 0 1 {name=l47 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3620 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 330 0 1 {name=l49 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3620 490 0 1 {name=l50 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3620 520 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 520 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 160 0 0 {name=l53 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3920 -10 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 20 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 160 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 300 0 0 {name=l57 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4020 300 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 330 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 -10 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 20 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 160 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 -160 0 0 {name=l63 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 4220 -160 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -20 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 10 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 -330 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 -160 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 -20 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 10 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4560 30 0 0 {name=l72 sig_type=std_logic lab=vss}
C {ipin.sym} -260 -1160 0 0 {name=p73 lab=up}
C {ipin.sym} -260 -1130 0 0 {name=p74 lab=dn}
C {ipin.sym} -260 -1100 0 0 {name=p75 lab=en}
C {ipin.sym} -260 -1070 0 0 {name=p76 lab=clr}
C {iopin.sym} -260 -1040 0 0 {name=p77 lab=vtune}
C {opin.sym} -260 -1010 0 0 {name=p78 lab=flag}
C {iopin.sym} -260 -980 0 0 {name=p79 lab=ibias}
C {iopin.sym} -260 -950 0 0 {name=p80 lab=vdd}
C {iopin.sym} -260 -920 0 0 {name=p81 lab=vss}
C {lab_wire.sym} 3630 -410 0 0 {name=w82 sig_type=std_logic lab=ptail}
C {lab_wire.sym} 3530 670 0 0 {name=w83 sig_type=std_logic lab=ntail}
C {lab_wire.sym} 3960 -490 0 0 {name=w84 sig_type=std_logic lab=dummy}
C {lab_wire.sym} 1010 -650 0 0 {name=w85 sig_type=std_logic lab=up_sharp}
C {lab_wire.sym} 340 -600 0 0 {name=w86 sig_type=std_logic lab=up_r1}
C {lab_wire.sym} 540 -620 0 0 {name=w87 sig_type=std_logic lab=up_r3}
C {lab_wire.sym} 1350 550 0 0 {name=w88 sig_type=std_logic lab=en_n}
C {lab_wire.sym} 920 -580 0 0 {name=w89 sig_type=std_logic lab=up_reset_n}
C {lab_wire.sym} 1090 -760 0 0 {name=w90 sig_type=std_logic lab=up_clock}
C {lab_wire.sym} 1350 -600 0 0 {name=w91 sig_type=std_logic lab=up_q_n}
C {lab_wire.sym} 1530 -600 0 0 {name=w92 sig_type=std_logic lab=up_drive}
C {lab_wire.sym} 1660 -700 0 0 {name=w93 sig_type=std_logic lab=up_win}
C {lab_wire.sym} 1920 -580 0 0 {name=w94 sig_type=std_logic lab=up_late}
C {lab_wire.sym} 2160 -600 0 0 {name=w95 sig_type=std_logic lab=up_fire_n}
C {lab_wire.sym} 1010 540 0 0 {name=w96 sig_type=std_logic lab=dn_sharp}
C {lab_wire.sym} 340 600 0 0 {name=w97 sig_type=std_logic lab=dn_r1}
C {lab_wire.sym} 550 580 0 0 {name=w98 sig_type=std_logic lab=dn_r3}
C {lab_wire.sym} 940 620 0 0 {name=w99 sig_type=std_logic lab=dn_reset_n}
C {lab_wire.sym} 1090 760 0 0 {name=w100 sig_type=std_logic lab=dn_clock}
C {lab_wire.sym} 1350 600 0 0 {name=w101 sig_type=std_logic lab=dn_q_n}
C {lab_wire.sym} 1530 600 0 0 {name=w102 sig_type=std_logic lab=dn_drive}
C {lab_wire.sym} 1730 600 0 0 {name=w103 sig_type=std_logic lab=dn_win}
C {lab_wire.sym} 1920 620 0 0 {name=w104 sig_type=std_logic lab=dn_late}
C {lab_wire.sym} 2270 580 0 0 {name=w105 sig_type=std_logic lab=dn_fire_n}
C {lab_wire.sym} 2360 -620 0 0 {name=w106 sig_type=std_logic lab=up_fire}
C {lab_wire.sym} 3010 -520 0 0 {name=w107 sig_type=std_logic lab=up_on_n}
C {lab_wire.sym} 1770 -200 0 0 {name=w108 sig_type=std_logic lab=up_on}
C {lab_wire.sym} 3070 -300 0 0 {name=w109 sig_type=std_logic lab=up_comp}
C {lab_wire.sym} 1760 80 0 0 {name=w110 sig_type=std_logic lab=dn_on}
C {lab_wire.sym} 3070 400 0 0 {name=w111 sig_type=std_logic lab=dn_on_n}
C {lab_wire.sym} 3060 300 0 0 {name=w112 sig_type=std_logic lab=dn_comp}
C {lab_wire.sym} 3090 360 0 0 {name=w113 sig_type=std_logic lab=n_run}
C {lab_wire.sym} 3250 -360 0 0 {name=w114 sig_type=std_logic lab=p_run_n}
C {lab_wire.sym} 1340 -20 0 0 {name=w115 sig_type=std_logic lab=fire}
C {lab_wire.sym} 1330 20 0 0 {name=w116 sig_type=std_logic lab=clr_n}
C {lab_wire.sym} 2920 760 0 0 {name=w117 sig_type=std_logic lab=nsrc1}
C {lab_wire.sym} 3100 210 0 0 {name=w118 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 3080 760 0 0 {name=w119 sig_type=std_logic lab=nsrc4}
C {lab_wire.sym} 3240 -760 0 0 {name=w120 sig_type=std_logic lab=psrc5}
C {lab_wire.sym} 3440 -760 0 0 {name=w121 sig_type=std_logic lab=pfoot}
C {lab_wire.sym} 3440 760 0 0 {name=w122 sig_type=std_logic lab=nfoot}
C {lab_wire.sym} 4060 200 0 0 {name=w123 sig_type=std_logic lab=bsn}
C {lab_wire.sym} 4000 20 0 0 {name=w124 sig_type=std_logic lab=bln}
C {lab_wire.sym} 4370 -200 0 0 {name=w125 sig_type=std_logic lab=bsp}
C {lab_wire.sym} 4310 -20 0 0 {name=w126 sig_type=std_logic lab=blp}
C {lab_wire.sym} 995 -880 0 0 {name=w127 sig_type=std_logic lab=up_delay}
C {lab_wire.sym} 995 880 0 0 {name=w128 sig_type=std_logic lab=dn_delay}
T {The gate delay replicates the pfd reset path (and2, buf, nor, RESET_B to Q) plus the Rup/Cupw window,} -260 -860 0 0 0.25 0.25 {}
T {so the dead zone tracks the pfd reset pulse over corners.} -260 -830 0 0 0.25 0.25 {}
T {Idle current is steered to dummy, held at vtune by the buffer, so ntail and ptail never move at a switch edge.} 2700 -1160 0 0 0.25 0.25 {}
T {While one side pumps, the other is cut at its source and stays parked at dummy.} 2700 -1130 0 0 0.25 0.25 {}
T {With en low both sources are cut and every node on vtune rests at the vtune level, for a low standby leakage.} 2700 -1100 0 0 0.25 0.25 {}
T {xupin sharpens the pfd edge} -40 -555 0 0 0.2 0.2 {}
T {xupand replica of the pfd and2, also takes en} 160 -555 0 0 0.2 0.2 {}
T {xupbuf replica of the pfd delay} 400 -555 0 0 0.2 0.2 {}
T {xupnor replica reset driver, holds reset while en is low} 600 -555 0 0 0.2 0.2 {}
T {Cupr second RESET_B pin of the pfd} 800 -740 0 0 0.2 0.2 {}
T {xuprearm, xuprearm2 clock the replica high well past its reset recovery} 840 -960 0 0 0.2 0.2 {}
T {xupflop replica of RESET_B to Q in the pfd} 1110 -555 0 0 0.2 0.2 {}
T {xupinv1 keeps the window off Q_N} 1400 -555 0 0 0.2 0.2 {}
T {Rup window with C, holds over corners} 1600 -560 0 0 0.2 0.2 {}
T {xupinv2 squares up the window edge} 1780 -555 0 0 0.2 0.2 {}
T {xupgate passes the pulse beyond the window} 1980 -555 0 0 0.2 0.2 {}
T {xdnin sharpens the pfd edge} -40 645 0 0 0.2 0.2 {}
T {xdnand replica of the pfd and2, also takes en} 160 645 0 0 0.2 0.2 {}
T {xdnbuf replica of the pfd delay} 400 645 0 0 0.2 0.2 {}
T {xdnnor replica reset driver, holds reset while en is low} 600 645 0 0 0.2 0.2 {}
T {Cdnr second RESET_B pin of the pfd} 800 740 0 0 0.2 0.2 {}
T {xdnrearm, xdnrearm2 clock the replica high well past its reset recovery} 840 930 0 0 0.2 0.2 {}
T {xdnflop replica of RESET_B to Q in the pfd} 1110 645 0 0 0.2 0.2 {}
T {xdninv1 keeps the window off Q_N} 1400 645 0 0 0.2 0.2 {}
T {Rdn window with C, holds over corners} 1600 640 0 0 0.2 0.2 {}
T {xdninv2 squares up the window edge} 1780 645 0 0 0.2 0.2 {}
T {xdngate passes the pulse beyond the window} 1980 645 0 0 0.2 0.2 {}
T {xupen main up switch gate} 2420 -555 0 0 0.2 0.2 {}
T {xupon dummy up switch gate} 2440 -355 0 0 0.2 0.2 {}
T {xupcomp compensator gate, high in standby} 2420 -205 0 0 0.2 0.2 {}
T {xdnen main dn switch gate} 2420 645 0 0 0.2 0.2 {}
T {xdnon_n dummy dn switch gate} 2440 445 0 0 0.2 0.2 {}
T {xdncomp compensator gate, low in standby} 2420 295 0 0 0.2 0.2 {}
T {xrun_n sink runs unless up pumps} 2420 -55 0 0 0.2 0.2 {}
T {xrun_p source runs unless dn pumps} 2420 145 0 0 0.2 0.2 {}
T {xfire either switch on} 1140 -105 0 0 0.2 0.2 {}
T {xflag sticky flag} 1410 45 0 0 0.2 0.2 {}
T {M1 50 uA diode} 2840 740 0 0 0.2 0.2 {}
T {MR1 replica of the sink cut} 2840 860 0 0 0.2 0.2 {}
T {C1 holds the mirror gate} 2800 760 0 0 0.2 0.2 {}
T {M4 50 uA into M5} 3000 740 0 0 0.2 0.2 {}
T {MR4 replica of the sink cut} 3000 860 0 0 0.2 0.2 {}
T {MR5 replica of the source cut} 3160 -780 0 0 0.2 0.2 {}
T {M5 PMOS diode} 3160 -660 0 0 0.2 0.2 {}
T {C2 holds the PMOS gate} 3120 -760 0 0 0.2 0.2 {}
T {MCP source cut, 20 mV at 400 uA} 3360 -780 0 0 0.2 0.2 {}
T {M6 400 uA source, 8 times M5} 3360 -660 0 0 0.2 0.2 {}
T {MUP up switch, well on ptail} 3540 -480 0 0 0.2 0.2 {}
T {MUD same as MUP, into dummy} 3720 -480 0 0 0.2 0.2 {}
T {MCU takes back the MUP channel charge} 3540 -260 0 0 0.2 0.2 {}
T {MCD takes back the MDN channel charge} 3540 340 0 0 0.2 0.2 {}
T {MDN dn switch} 3540 560 0 0 0.2 0.2 {}
T {MDD same as MDN, from dummy} 3720 560 0 0 0.2 0.2 {}
T {M2 400 uA sink, 8 times M1} 3360 740 0 0 0.2 0.2 {}
T {MCN sink cut, 20 mV at 400 uA} 3360 860 0 0 0.2 0.2 {}
T {C3 vtune route} 3540 0 0 0 0.2 0.2 {}
T {MBTN 50 uA tail} 3940 340 0 0 0.2 0.2 {}
T {MBN1 NMOS pair, upper vtune} 3840 200 0 0 0.2 0.2 {}
T {MBL1 wide, so bln sits high} 3840 60 0 0 0.2 0.2 {}
T {MBTP 50 uA tail} 4240 -260 0 0 0.2 0.2 {}
T {MBP1 PMOS pair, lower vtune} 4140 -120 0 0 0.2 0.2 {}
T {MBM1 wide, so blp sits low} 4140 20 0 0 0.2 0.2 {}
T {CD 1 pF, absorbs steering steps} 4580 0 0 0 0.2 0.2 {}
T {MBN2 matches MBN1, follower side} 4040 215 0 0 0.2 0.2 {}
T {MBL2 mirrors MBL1 onto dummy} 4040 75 0 0 0.2 0.2 {}
T {MBP2 matches MBP1, follower side} 4340 -105 0 0 0.2 0.2 {}
T {MBM2 mirrors MBM1 onto dummy} 4340 35 0 0 0.2 0.2 {}
T {xen enable inverse} 180 45 0 0 0.2 0.2 {}
T {xupdrv restores the gated up pulse} 2220 -555 0 0 0.2 0.2 {}
T {xclr flag clear inverse} 1160 195 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
sspd.sch   sampling phase detector and gm pump
====================================================} -300 -260 0 0 0.5 0.5 {}
N 2860 560 2860 610 {lab=vtune}
N 2860 560 3090 560 {lab=vtune}
N 3090 560 3100 560 {lab=vtune}
N 2760 440 2860 440 {lab=vtune}
N 2860 440 2860 560 {lab=vtune}
N 2760 330 2760 440 {lab=vtune}
N 3170 300 3240 300 {lab=vtune}
N 3170 300 3170 340 {lab=vtune}
N 3170 340 3170 540 {lab=vtune}
N 3090 540 3170 540 {lab=vtune}
N 3090 540 3090 560 {lab=vtune}
N 3550 300 3720 300 {lab=vtune}
N 3550 300 3550 340 {lab=vtune}
N 3170 340 3550 340 {lab=vtune}
N 3000 330 3000 360 {lab=vdum}
N 3000 360 3000 440 {lab=vdum}
N 3100 580 3100 610 {lab=vdum}
N 3050 580 3100 580 {lab=vdum}
N 3050 440 3050 580 {lab=vdum}
N 3000 440 3050 440 {lab=vdum}
N 3330 300 3450 300 {lab=vdum}
N 3450 300 3460 300 {lab=vdum}
N 3330 300 3330 360 {lab=vdum}
N 3000 360 3330 360 {lab=vdum}
N 3500 260 3500 270 {lab=vdum}
N 3450 260 3500 260 {lab=vdum}
N 3450 260 3450 300 {lab=vdum}
N 3500 130 3500 260 {lab=vdum}
N 3810 300 3940 300 {lab=vdum}
N 3810 300 3810 340 {lab=vdum}
N 3810 340 3810 360 {lab=vdum}
N 3330 360 3810 360 {lab=vdum}
N 3980 330 3980 340 {lab=vdum}
N 3810 340 3980 340 {lab=vdum}
N 3980 340 3980 400 {lab=vdum}
N 3980 400 3980 440 {lab=vdum}
N 4180 400 4180 440 {lab=vdum}
N 3980 400 4180 400 {lab=vdum}
N 2620 520 2620 610 {lab=ns}
N 2090 520 2620 520 {lab=ns}
N 2090 440 2090 520 {lab=ns}
N 2040 440 2090 440 {lab=ns}
N 2760 500 2760 510 {lab=ns}
N 2760 510 2760 520 {lab=ns}
N 2620 520 2760 520 {lab=ns}
N 3000 500 3000 510 {lab=ns}
N 2760 510 3000 510 {lab=ns}
N 2620 130 2620 180 {lab=ps}
N 2620 180 2620 190 {lab=ps}
N 2520 130 2620 130 {lab=ps}
N 2760 180 2760 200 {lab=ps}
N 2760 200 2760 270 {lab=ps}
N 2620 180 2760 180 {lab=ps}
N 3000 200 3000 270 {lab=ps}
N 2760 200 3000 200 {lab=ps}
N 1460 100 1690 100 {lab=pb}
N 1690 100 1700 100 {lab=pb}
N 1460 100 1460 140 {lab=pb}
N 1390 140 1460 140 {lab=pb}
N 1390 100 1390 140 {lab=pb}
N 1390 100 1400 100 {lab=pb}
N 1390 760 1630 760 {lab=pb}
N 1630 760 1640 760 {lab=pb}
N 1390 140 1390 760 {lab=pb}
N 1680 790 1680 800 {lab=pb}
N 1630 800 1680 800 {lab=pb}
N 1630 760 1630 800 {lab=pb}
N 1680 800 1680 870 {lab=pb}
N 1700 760 1880 760 {lab=pb}
N 1700 760 1700 790 {lab=pb}
N 1680 790 1700 790 {lab=pb}
N 3610 100 3840 100 {lab=pb}
N 3610 30 3610 100 {lab=pb}
N 1690 30 3610 30 {lab=pb}
N 1690 30 1690 100 {lab=pb}
N 1490 470 1690 470 {lab=vcasn}
N 1690 470 1700 470 {lab=vcasn}
N 1490 470 1490 510 {lab=vcasn}
N 1370 510 1490 510 {lab=vcasn}
N 1370 470 1370 510 {lab=vcasn}
N 1370 470 1400 470 {lab=vcasn}
N 1790 470 1970 470 {lab=vcasn}
N 1970 470 1990 470 {lab=vcasn}
N 1990 470 2000 470 {lab=vcasn}
N 1790 470 1790 510 {lab=vcasn}
N 1690 510 1790 510 {lab=vcasn}
N 1690 470 1690 510 {lab=vcasn}
N 2110 470 2240 470 {lab=vcasn}
N 2110 470 2110 510 {lab=vcasn}
N 1990 510 2110 510 {lab=vcasn}
N 1990 470 1990 510 {lab=vcasn}
N 1920 790 1970 790 {lab=vcasn}
N 1970 470 1970 790 {lab=vcasn}
N 1920 790 1920 860 {lab=vcasn}
N 1920 860 1920 870 {lab=vcasn}
N 1870 900 1880 900 {lab=vcasn}
N 1870 860 1870 900 {lab=vcasn}
N 1870 860 1920 860 {lab=vcasn}
N -300 440 -300 460 {lab=vcm}
N -300 460 -300 550 {lab=vcm}
N -300 440 80 440 {lab=vcm}
N 80 440 100 440 {lab=vcm}
N 100 360 100 420 {lab=vcm}
N 100 420 100 440 {lab=vcm}
N -420 450 -420 460 {lab=vcm}
N -420 460 -300 460 {lab=vcm}
N -420 460 -420 550 {lab=vcm}
N 100 1000 100 1010 {lab=vcm}
N 80 1010 100 1010 {lab=vcm}
N 80 440 80 1010 {lab=vcm}
N 980 400 980 410 {lab=vcm}
N 980 410 980 420 {lab=vcm}
N 100 420 980 420 {lab=vcm}
N 1160 400 1160 410 {lab=vcm}
N 980 410 1040 410 {lab=vcm}
N 1040 410 1160 410 {lab=vcm}
N 980 1040 1040 1040 {lab=vcm}
N 1040 410 1040 1040 {lab=vcm}
N 1160 1040 1160 1050 {lab=vcm}
N 1040 1050 1160 1050 {lab=vcm}
N 1040 1040 1040 1050 {lab=vcm}
N 1390 900 1400 900 {lab=ibias}
N 1390 900 1390 940 {lab=ibias}
N 1390 940 1410 940 {lab=ibias}
N 1410 940 1410 1020 {lab=ibias}
N 1300 1020 1410 1020 {lab=ibias}
N 1440 860 1440 870 {lab=ibias}
N 1390 860 1440 860 {lab=ibias}
N 1390 860 1390 900 {lab=ibias}
N 1460 900 1610 900 {lab=ibias}
N 1610 900 1640 900 {lab=ibias}
N 1460 870 1460 900 {lab=ibias}
N 1440 870 1460 870 {lab=ibias}
N 3250 470 3360 470 {lab=ibias}
N 3250 470 3250 690 {lab=ibias}
N 1610 690 3250 690 {lab=ibias}
N 1610 690 1610 900 {lab=ibias}
N 1440 330 1440 430 {lab=da}
N 1440 430 1440 440 {lab=da}
N 1350 620 1400 620 {lab=da}
N 1350 430 1350 550 {lab=da}
N 1350 550 1350 620 {lab=da}
N 1350 430 1440 430 {lab=da}
N 1920 620 2000 620 {lab=da}
N 1920 550 1920 620 {lab=da}
N 1350 550 1920 550 {lab=da}
N 1740 330 1740 400 {lab=db}
N 1740 400 1740 440 {lab=db}
N 1670 620 1690 620 {lab=db}
N 1690 620 1700 620 {lab=db}
N 1670 400 1670 620 {lab=db}
N 1670 400 1740 400 {lab=db}
N 2090 620 2240 620 {lab=db}
N 2090 620 2090 670 {lab=db}
N 1690 670 2090 670 {lab=db}
N 1690 620 1690 670 {lab=db}
N 860 250 860 330 {lab=gp}
N 860 330 860 450 {lab=gp}
N 780 250 860 250 {lab=gp}
N 980 330 980 340 {lab=gp}
N 860 330 980 330 {lab=gp}
N 1160 300 1160 340 {lab=gp}
N 980 300 1160 300 {lab=gp}
N 980 300 980 330 {lab=gp}
N 1160 300 1400 300 {lab=gp}
N 860 890 860 970 {lab=gn}
N 860 970 860 1070 {lab=gn}
N 860 1070 860 1090 {lab=gn}
N 780 890 860 890 {lab=gn}
N 980 970 980 980 {lab=gn}
N 860 970 980 970 {lab=gn}
N 1160 980 1210 980 {lab=gn}
N 1210 980 1210 1070 {lab=gn}
N 860 1070 1210 1070 {lab=gn}
N 1460 300 1700 300 {lab=gn}
N 1460 300 1460 400 {lab=gn}
N 1210 400 1460 400 {lab=gn}
N 1210 400 1210 980 {lab=gn}
N 1110 1010 1120 1010 {lab=enb}
N 1110 370 1110 830 {lab=enb}
N 1110 830 1110 1010 {lab=enb}
N 1110 370 1120 370 {lab=enb}
N 2760 890 2760 950 {lab=enb}
N 1560 950 2600 950 {lab=enb}
N 2600 950 2760 950 {lab=enb}
N 1560 830 1560 950 {lab=enb}
N 1110 830 1560 830 {lab=enb}
N 2760 950 2760 980 {lab=enb}
N 2780 860 2950 860 {lab=enb}
N 2950 860 2960 860 {lab=enb}
N 2780 860 2780 890 {lab=enb}
N 2760 890 2780 890 {lab=enb}
N 2950 1010 2960 1010 {lab=enb}
N 2950 860 2950 1010 {lab=enb}
N 2600 300 2720 300 {lab=enb}
N 2600 300 2600 950 {lab=enb}
N 3000 890 3050 890 {lab=enx}
N 3050 600 3050 860 {lab=enx}
N 3050 860 3050 890 {lab=enx}
N 2950 600 3050 600 {lab=enx}
N 2950 300 2950 600 {lab=enx}
N 2950 300 2960 300 {lab=enx}
N 3000 890 3000 980 {lab=enx}
N 3050 860 3190 860 {lab=enx}
N 3190 860 3200 860 {lab=enx}
N 3190 1010 3200 1010 {lab=enx}
N 3190 860 3190 1010 {lab=enx}
N 3240 890 3240 900 {lab=enxb}
N 3150 900 3240 900 {lab=enxb}
N 3150 710 3150 900 {lab=enxb}
N 3010 710 3150 710 {lab=enxb}
N 3010 620 3010 710 {lab=enxb}
N 2930 620 3010 620 {lab=enxb}
N 2930 470 2930 620 {lab=enxb}
N 2930 470 2960 470 {lab=enxb}
N 3240 900 3240 980 {lab=enxb}
N 2610 1010 2710 1010 {lab=en}
N 2710 1010 2720 1010 {lab=en}
N 2610 980 2610 1010 {lab=en}
N 2600 980 2610 980 {lab=en}
N 2710 860 2720 860 {lab=en}
N 2710 860 2710 1010 {lab=en}
N 2710 470 2720 470 {lab=en}
N 2710 470 2710 860 {lab=en}
N 70 1300 170 1300 {lab=ck_ref}
N 170 1300 180 1300 {lab=ck_ref}
N 70 1240 70 1300 {lab=ck_ref}
N 60 1240 70 1240 {lab=ck_ref}
N 170 1450 180 1450 {lab=ck_ref}
N 170 1300 170 1350 {lab=ck_ref}
N 170 1350 170 1450 {lab=ck_ref}
N 510 1300 650 1300 {lab=ck_ref}
N 650 1300 660 1300 {lab=ck_ref}
N 510 1300 510 1350 {lab=ck_ref}
N 170 1350 510 1350 {lab=ck_ref}
N 650 1450 660 1450 {lab=ck_ref}
N 650 1300 650 1450 {lab=ck_ref}
N 220 1330 220 1420 {lab=ckb}
N 240 1300 410 1300 {lab=ckb}
N 410 1300 420 1300 {lab=ckb}
N 240 1300 240 1330 {lab=ckb}
N 220 1330 240 1330 {lab=ckb}
N 410 1450 420 1450 {lab=ckb}
N 410 1300 410 1450 {lab=ckb}
N 700 1330 700 1380 {lab=cki}
N 700 1380 700 1420 {lab=cki}
N 940 1380 940 1420 {lab=cki}
N 700 1380 940 1380 {lab=cki}
N 940 1270 990 1270 {lab=cki}
N 990 1270 990 1380 {lab=cki}
N 940 1380 990 1380 {lab=cki}
N 540 890 540 980 {lab=dn}
N 540 250 540 340 {lab=dp}
N 320 890 320 950 {lab=hn}
N 320 950 320 980 {lab=hn}
N 420 950 420 1090 {lab=hn}
N 320 950 420 950 {lab=hn}
N 780 830 830 830 {lab=hn}
N 830 830 830 950 {lab=hn}
N 420 950 830 950 {lab=hn}
N 320 250 320 310 {lab=hp}
N 320 310 320 340 {lab=hp}
N 420 310 420 450 {lab=hp}
N 320 310 420 310 {lab=hp}
N 780 190 830 190 {lab=hp}
N 830 190 830 310 {lab=hp}
N 420 310 830 310 {lab=hp}
N 3230 100 3240 100 {lab=n1}
N 3230 100 3230 140 {lab=n1}
N 3230 140 3280 140 {lab=n1}
N 3280 130 3280 140 {lab=n1}
N 3280 140 3280 270 {lab=n1}
N 3300 100 3460 100 {lab=n1}
N 3300 100 3300 130 {lab=n1}
N 3280 130 3300 130 {lab=n1}
N 3760 330 3760 430 {lab=p1}
N 3760 430 3760 440 {lab=p1}
N 3710 470 3720 470 {lab=p1}
N 3710 430 3710 470 {lab=p1}
N 3710 430 3760 430 {lab=p1}
N 3780 470 3940 470 {lab=p1}
N 3780 440 3780 470 {lab=p1}
N 3760 440 3780 440 {lab=p1}
N 2280 130 2280 140 {lab=pg}
N 2280 140 2280 440 {lab=pg}
N 2230 100 2240 100 {lab=pg}
N 2230 100 2230 140 {lab=pg}
N 2230 140 2280 140 {lab=pg}
N 2300 100 2480 100 {lab=pg}
N 2300 100 2300 130 {lab=pg}
N 2280 130 2300 130 {lab=pg}
N 100 770 100 820 {lab=sn}
N 100 820 100 940 {lab=sn}
N 320 820 320 830 {lab=sn}
N 100 820 200 820 {lab=sn}
N 200 820 320 820 {lab=sn}
N 540 790 540 830 {lab=sn}
N 320 790 540 790 {lab=sn}
N 320 790 320 820 {lab=sn}
N 200 820 200 1090 {lab=sn}
N 100 130 100 180 {lab=sp}
N 100 180 100 300 {lab=sp}
N 320 180 320 190 {lab=sp}
N 100 180 200 180 {lab=sp}
N 200 180 320 180 {lab=sp}
N 540 150 540 190 {lab=sp}
N 320 150 540 150 {lab=sp}
N 320 150 320 180 {lab=sp}
N 200 180 200 450 {lab=sp}
N 1440 130 1440 160 {lab=ta}
N 1440 160 1440 270 {lab=ta}
N 1590 160 1590 170 {lab=ta}
N 1440 160 1590 160 {lab=ta}
N 1740 130 1740 230 {lab=tb}
N 1740 230 1740 270 {lab=tb}
N 1590 230 1590 240 {lab=tb}
N 1590 240 1610 240 {lab=tb}
N 1610 230 1610 240 {lab=tb}
N 1610 230 1740 230 {lab=tb}
N 3500 330 3500 380 {lab=tn}
N 3280 380 3400 380 {lab=tn}
N 3400 380 3500 380 {lab=tn}
N 3280 330 3280 380 {lab=tn}
N 3400 380 3400 440 {lab=tn}
N 3980 130 3980 230 {lab=tp}
N 3980 230 3980 270 {lab=tp}
N 3880 130 3980 130 {lab=tp}
N 3760 230 3760 270 {lab=tp}
N 3760 230 3980 230 {lab=tp}
N 100 680 100 710 {lab=vcon}
N 20 680 100 680 {lab=vcon}
N 100 40 100 70 {lab=vcop}
N 20 40 100 40 {lab=vcop}
N 2040 500 2040 590 {lab=x5}
N 2280 500 2280 590 {lab=x6}
N 1440 500 1440 590 {lab=xa}
N 1740 500 1740 590 {lab=xb}
N 1440 70 1440 100 {lab=vdd}
N 1740 70 1740 100 {lab=vdd}
N 1440 270 1440 300 {lab=ta}
N 1740 270 1740 300 {lab=tb}
N 1440 620 1440 650 {lab=vss}
N 1740 620 1740 650 {lab=vss}
N 2040 620 2040 650 {lab=vss}
N 2280 620 2280 650 {lab=vss}
N 2280 70 2280 100 {lab=vdd}
N 2520 70 2520 100 {lab=vdd}
N 3280 70 3280 100 {lab=vdd}
N 3500 70 3500 100 {lab=vdd}
N 3400 470 3400 500 {lab=vss}
N 3880 70 3880 100 {lab=vdd}
N 3760 470 3760 500 {lab=vss}
N 3980 470 3980 500 {lab=vss}
N 1440 900 1440 930 {lab=vss}
N 1680 900 1680 930 {lab=vss}
N 1680 730 1680 760 {lab=vdd}
N 1920 730 1920 760 {lab=vdd}
N 1920 900 1920 930 {lab=vss}
N 220 1270 220 1300 {lab=vdd}
N 220 1450 220 1480 {lab=vss}
N 460 1270 460 1300 {lab=vdd}
N 460 1450 460 1480 {lab=vss}
N 700 1270 700 1300 {lab=vdd}
N 700 1450 700 1480 {lab=vss}
N 2760 830 2760 860 {lab=vdd}
N 2760 1010 2760 1040 {lab=vss}
N 3000 830 3000 860 {lab=vdd}
N 3000 1010 3000 1040 {lab=vss}
N 3240 830 3240 860 {lab=vdd}
N 3240 1010 3240 1040 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CCP model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 330 0 0 {name=RBP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 370 0 0 {name=CHP model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 370 0 0 {name=CDP model=cap_cmim w=2.75u l=2.75u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 220 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 370 0 0 {name=MQP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 370 0 0 {name=MRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 480 0 0 {name=CWSP model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 480 0 0 {name=CWHP model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 480 0 0 {name=CWGP model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 740 0 0 {name=CCN model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 970 0 0 {name=RBN w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=MSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 1010 0 0 {name=CHN model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 860 0 0 {name=MDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 1010 0 0 {name=CDN model=cap_cmim w=2.75u l=2.75u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 860 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1010 0 0 {name=MQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1010 0 0 {name=MRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 1120 0 0 {name=CWSN model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 1120 0 0 {name=CWHN model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 1120 0 0 {name=CWGN model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/rppd.sym} -420 420 0 0 {name=RVT w=0.5u l=173u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -420 580 0 0 {name=RVB w=0.5u l=57.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 580 0 0 {name=CVCM model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 100 0 0 {name=MTP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 100 0 0 {name=MTN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1590 200 0 0 {name=RDEG w=0.5u l=18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 300 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 300 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 470 0 0 {name=MC3 l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 620 0 0 {name=M3 l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 470 0 0 {name=MC4 l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 620 0 0 {name=M4 l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 620 0 0 {name=M5 l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 470 0 0 {name=MC5 l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 620 0 0 {name=M6 l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 470 0 0 {name=MC6 l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 100 0 0 {name=M7 l=1.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=M8 l=1.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 300 0 0 {name=MPV l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 300 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 470 0 0 {name=MSV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 470 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 100 0 0 {name=MNL1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 100 0 0 {name=MNL2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 300 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 300 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 470 0 0 {name=MNT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 100 0 0 {name=MPT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 300 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 300 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 470 0 0 {name=MPL1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 470 0 0 {name=MPL2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4180 470 0 0 {name=CDUM model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 900 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 900 0 0 {name=MB2 l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 760 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 760 0 0 {name=MTC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 900 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MCAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1450 0 0 {name=MCAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1300 0 0 {name=MCBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1450 0 0 {name=MCBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1300 0 0 {name=MCCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1450 0 0 {name=MCCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1450 0 0 {name=MCDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1300 0 0 {name=MCDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 860 0 0 {name=MEIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1010 0 0 {name=MEIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 860 0 0 {name=MEBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1010 0 0 {name=MEBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 860 0 0 {name=MECP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 1010 0 0 {name=MECN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 1100 0 0 {name=CWCT model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 760 1100 0 0 {name=CWCC model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2860 640 0 0 {name=CWVT model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2620 640 0 0 {name=CWNS model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2620 220 0 0 {name=CWPS model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3100 640 0 0 {name=CWDM model=cparasitic C=2f spiceprefix=X}
C {ipin.sym} 20 40 0 0 {name=p0 lab=vcop}
C {ipin.sym} 20 680 0 0 {name=p1 lab=vcon}
C {ipin.sym} 60 1240 0 0 {name=p2 lab=ck_ref}
C {ipin.sym} 2600 980 0 0 {name=p3 lab=en}
C {ipin.sym} 1300 1020 0 0 {name=p4 lab=ibias}
C {opin.sym} 3100 560 0 0 {name=p5 lab=vtune}
C {iopin.sym} -280 -120 0 0 {name=p6 lab=vdd}
C {iopin.sym} -280 -80 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l1 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 320 220 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l4 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 540 220 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l7 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 780 220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 370 0 0 {name=l9 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 980 370 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 370 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 510 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 510 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 860 0 0 {name=l15 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 320 860 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1040 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 860 0 0 {name=l18 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 540 860 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1040 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 860 0 0 {name=l21 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 780 860 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1010 0 0 {name=l23 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 980 1010 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1010 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1150 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1150 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1150 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 390 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 610 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 610 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 70 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 70 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 470 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 650 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 470 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 650 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 650 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 470 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 650 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 470 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 70 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 70 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 300 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 470 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 70 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 70 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3500 300 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3400 500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 70 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3760 300 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 300 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3760 500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 500 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 500 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1440 930 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 930 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 730 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 730 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 930 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1270 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1480 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1330 0 1 {name=l66 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 460 1270 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1420 0 1 {name=l68 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 460 1480 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1270 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1480 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1450 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1480 0 1 {name=l73 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 940 1450 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1330 0 1 {name=l75 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 900 1300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1300 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 830 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 1040 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 830 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 1040 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 830 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 1040 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1070 0 1 {name=l84 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 560 1130 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1070 0 1 {name=l86 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 760 1130 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 670 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 670 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 250 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 670 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 130 0 0 {name=l92 sig_type=std_logic lab=sp}
C {lab_wire.sym} 100 360 0 0 {name=l93 sig_type=std_logic lab=vcm}
C {lab_wire.sym} 320 250 0 0 {name=l94 sig_type=std_logic lab=hp}
C {lab_wire.sym} 540 250 0 0 {name=l95 sig_type=std_logic lab=dp}
C {lab_wire.sym} 780 250 0 0 {name=l96 sig_type=std_logic lab=gp}
C {lab_wire.sym} 1120 370 0 0 {name=l97 sig_type=std_logic lab=enb}
C {lab_wire.sym} 100 770 0 0 {name=l98 sig_type=std_logic lab=sn}
C {lab_wire.sym} 320 890 0 0 {name=l99 sig_type=std_logic lab=hn}
C {lab_wire.sym} 540 890 0 0 {name=l100 sig_type=std_logic lab=dn}
C {lab_wire.sym} 780 890 0 0 {name=l101 sig_type=std_logic lab=gn}
C {lab_wire.sym} 1440 130 0 0 {name=l102 sig_type=std_logic lab=ta}
C {lab_wire.sym} 1400 100 0 0 {name=l103 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1740 130 0 0 {name=l104 sig_type=std_logic lab=tb}
C {lab_wire.sym} 1440 330 0 0 {name=l105 sig_type=std_logic lab=da}
C {lab_wire.sym} 1740 330 0 0 {name=l106 sig_type=std_logic lab=db}
C {lab_wire.sym} 1400 470 0 0 {name=l107 sig_type=std_logic lab=vcasn}
C {lab_wire.sym} 1440 500 0 0 {name=l108 sig_type=std_logic lab=xa}
C {lab_wire.sym} 1740 500 0 0 {name=l109 sig_type=std_logic lab=xb}
C {lab_wire.sym} 2040 590 0 0 {name=l110 sig_type=std_logic lab=x5}
C {lab_wire.sym} 2040 440 0 0 {name=l111 sig_type=std_logic lab=ns}
C {lab_wire.sym} 2280 590 0 0 {name=l112 sig_type=std_logic lab=x6}
C {lab_wire.sym} 2280 440 0 0 {name=l113 sig_type=std_logic lab=pg}
C {lab_wire.sym} 2520 130 0 0 {name=l114 sig_type=std_logic lab=ps}
C {lab_wire.sym} 3000 330 0 0 {name=l115 sig_type=std_logic lab=vdum}
C {lab_wire.sym} 2960 300 0 0 {name=l116 sig_type=std_logic lab=enx}
C {lab_wire.sym} 2960 470 0 0 {name=l117 sig_type=std_logic lab=enxb}
C {lab_wire.sym} 3280 130 0 0 {name=l118 sig_type=std_logic lab=n1}
C {lab_wire.sym} 3280 330 0 0 {name=l119 sig_type=std_logic lab=tn}
C {lab_wire.sym} 3880 130 0 0 {name=l120 sig_type=std_logic lab=tp}
C {lab_wire.sym} 3760 330 0 0 {name=l121 sig_type=std_logic lab=p1}
C {lab_wire.sym} 220 1330 0 0 {name=l122 sig_type=std_logic lab=ckb}
C {lab_wire.sym} 700 1330 0 0 {name=l123 sig_type=std_logic lab=cki}
T {19 fF, blocks the 2.5 V tank level} 115 90 0 0 0.2 0.2 {}
T {20k, far above the hold-side reactance} 115 320 0 0 0.2 0.2 {}
T {2u, track bandwidth well above fVCO} 330 165 0 0 0.2 0.2 {}
T {10 fF hold, kT/C about 0.6 mV} 335 360 0 0 0.2 0.2 {}
T {2u, same as the track switch} 550 165 0 0 0.2 0.2 {}
T {hold cap plus the gate switch junction} 555 360 0 0 0.2 0.2 {}
T {0.5u, small to spare the held charge} 790 165 0 0 0.2 0.2 {}
T {0.5u, parks the pair at vcm in track} 990 315 0 0 0.2 0.2 {}
T {0.3u, parks the pair while disabled} 1170 315 0 0 0.2 0.2 {}
T {estimated wire load} 215 470 0 0 0.2 0.2 {}
T {estimated wire load} 435 470 0 0 0.2 0.2 {}
T {estimated wire load} 875 470 0 0 0.2 0.2 {}
T {19 fF, blocks the 2.5 V tank level} 115 730 0 0 0.2 0.2 {}
T {20k, far above the hold-side reactance} 115 960 0 0 0.2 0.2 {}
T {2u, track bandwidth well above fVCO} 330 805 0 0 0.2 0.2 {}
T {10 fF hold, kT/C about 0.6 mV} 335 1000 0 0 0.2 0.2 {}
T {2u, same as the track switch} 550 805 0 0 0.2 0.2 {}
T {hold cap plus the gate switch junction} 555 1000 0 0 0.2 0.2 {}
T {0.5u, small to spare the held charge} 790 805 0 0 0.2 0.2 {}
T {0.5u, parks the pair at vcm in track} 990 955 0 0 0.2 0.2 {}
T {0.3u, parks the pair while disabled} 1170 955 0 0 0.2 0.2 {}
T {estimated wire load} 215 1110 0 0 0.2 0.2 {}
T {estimated wire load} 435 1110 0 0 0.2 0.2 {}
T {estimated wire load} 875 1110 0 0 0.2 0.2 {}
T {90k, vcm = vdd/4 at 10 uA} -405 410 0 0 0.2 0.2 {}
T {30k} -405 570 0 0 0.2 0.2 {}
T {0.5 pF, holds vcm through the clock edges} -285 570 0 0 0.2 0.2 {}
T {12 uA per side} 1450 45 0 0 0.2 0.2 {}
T {12 uA per side} 1750 45 0 0 0.2 0.2 {}
T {9.4k, Gm follows 1/R} 1605 190 0 0 0.2 0.2 {}
T {3u, small gate spares the held charge} 1450 245 0 0 0.2 0.2 {}
T {3u, small gate spares the held charge} 1750 245 0 0 0.2 0.2 {}
T {hv cascode, same drain level as the output} 1450 415 0 0 0.2 0.2 {}
T {L 2u for mirror accuracy} 1450 565 0 0 0.2 0.2 {}
T {hv cascode, same drain level as the output} 1750 415 0 0 0.2 0.2 {}
T {L 2u for mirror accuracy} 1750 565 0 0 0.2 0.2 {}
T {sinks I(M1)} 2050 565 0 0 0.2 0.2 {}
T {hv cascode of the sink} 2050 415 0 0 0.2 0.2 {}
T {mirrors I(M2) to the source side} 2290 565 0 0 0.2 0.2 {}
T {hv cascode, same drain level as the output} 2290 415 0 0 0.2 0.2 {}
T {32u/1.5u, saturated at vtune 1.0 V} 2290 45 0 0 0.2 0.2 {}
T {sources I(M2), matches M7} 2530 45 0 0 0.2 0.2 {}
T {2u, drop under 20 mV at vtune 1.0 V} 2770 245 0 0 0.2 0.2 {}
T {matches MPV, dummy side} 3010 245 0 0 0.2 0.2 {}
T {1u, its gate kick cancels the MPV kick} 2770 415 0 0 0.2 0.2 {}
T {matches MSV, dummy side} 3010 415 0 0 0.2 0.2 {}
T {8u/2u, weak inversion, saturated at vtune 1.0 V} 3290 45 0 0 0.2 0.2 {}
T {matches MNL1} 3510 45 0 0 0.2 0.2 {}
T {2u/1u, n input for the upper range} 3290 245 0 0 0.2 0.2 {}
T {matches MN1} 3510 245 0 0 0.2 0.2 {}
T {10 uA from ibias} 3410 415 0 0 0.2 0.2 {}
T {12 uA from pb} 3890 45 0 0 0.2 0.2 {}
T {4u/1u, p input for the lower range} 3770 245 0 0 0.2 0.2 {}
T {matches MP1} 3990 245 0 0 0.2 0.2 {}
T {4u/2u mirror load} 3770 415 0 0 0.2 0.2 {}
T {matches MPL1} 3990 415 0 0 0.2 0.2 {}
T {0.3 pF, follower compensation} 4195 460 0 0 0.2 0.2 {}
T {receives 50 uA} 1450 845 0 0 0.2 0.2 {}
T {12 uA into the tail mirror} 1690 845 0 0 0.2 0.2 {}
T {tail mirror reference} 1690 705 0 0 0.2 0.2 {}
T {cascode bias current} 1930 705 0 0 0.2 0.2 {}
T {hv diode, vcasn tracks the cascodes} 1930 845 0 0 0.2 0.2 {}
T {track clock, first inverter} 230 1245 0 0 0.2 0.2 {}
T {half the PMOS width} 230 1395 0 0 0.2 0.2 {}
T {drives the track switches} 470 1245 0 0 0.2 0.2 {}
T {half the PMOS width} 470 1395 0 0 0.2 0.2 {}
T {antiphase clock} 710 1245 0 0 0.2 0.2 {}
T {half the PMOS width} 710 1395 0 0 0.2 0.2 {}
T {always on, one inverter of delay} 950 1395 0 0 0.2 0.2 {}
T {always on, pairs with MCDN} 950 1245 0 0 0.2 0.2 {}
T {first enable stage, minimum size} 2770 805 0 0 0.2 0.2 {}
T {half the PMOS width} 2770 955 0 0 0.2 0.2 {}
T {second enable stage} 3010 805 0 0 0.2 0.2 {}
T {half the PMOS width} 3010 955 0 0 0.2 0.2 {}
T {third stage, dummy sink opens last} 3250 805 0 0 0.2 0.2 {}
T {half the PMOS width} 3250 955 0 0 0.2 0.2 {}
T {estimated wire load} 575 1090 0 0 0.2 0.2 {}
T {estimated wire load} 775 1090 0 0 0.2 0.2 {}
T {estimated wire load} 2875 630 0 0 0.2 0.2 {}
T {estimated wire load} 2635 630 0 0 0.2 0.2 {}
T {estimated wire load} 2635 210 0 0 0.2 0.2 {}
T {estimated wire load} 3115 630 0 0 0.2 0.2 {}

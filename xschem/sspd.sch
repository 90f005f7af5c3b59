v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
sspd.sch   sampling phase detector and gm pump
====================================================} -420 -520 0 0 0.5 0.5 {}
N -400 500 -400 520 {lab=vcm}
N -400 500 -250 500 {lab=vcm}
N -250 480 -250 500 {lab=vcm}
N -250 500 -250 520 {lab=vcm}
N -250 500 -120 500 {lab=vcm}
N -120 500 -80 500 {lab=vcm}
N -80 400 -80 500 {lab=vcm}
N -80 400 200 400 {lab=vcm}
N -80 500 -80 1000 {lab=vcm}
N -80 1000 200 1000 {lab=vcm}
N 0 100 70 100 {lab=vcop}
N 0 700 70 700 {lab=vcon}
N 0 1560 80 1560 {lab=ck_ref}
N 80 1560 80 1860 {lab=ck_ref}
N 80 1560 140 1560 {lab=ck_ref}
N 80 1860 140 1860 {lab=ck_ref}
N 130 100 200 100 {lab=sp}
N 130 700 200 700 {lab=sn}
N 140 1500 140 1560 {lab=ck_ref}
N 140 1500 160 1500 {lab=ck_ref}
N 140 1560 140 1620 {lab=ck_ref}
N 140 1620 160 1620 {lab=ck_ref}
N 140 1800 140 1860 {lab=ck_ref}
N 140 1800 160 1800 {lab=ck_ref}
N 140 1860 140 1920 {lab=ck_ref}
N 140 1920 160 1920 {lab=ck_ref}
N 200 100 200 340 {lab=sp}
N 200 100 240 100 {lab=sp}
N 200 400 1880 400 {lab=vcm}
N 200 700 200 940 {lab=sn}
N 200 700 240 700 {lab=sn}
N 200 1000 1880 1000 {lab=vcm}
N 200 1470 200 1500 {lab=vdd}
N 200 1530 200 1560 {lab=ckb}
N 200 1560 200 1590 {lab=ckb}
N 200 1560 240 1560 {lab=ckb}
N 200 1620 200 1650 {lab=vss}
N 200 1770 200 1800 {lab=vdd}
N 200 1830 200 1860 {lab=cki}
N 200 1860 200 1890 {lab=cki}
N 200 1860 400 1860 {lab=cki}
N 200 1920 200 1950 {lab=vss}
N 240 100 560 100 {lab=sp}
N 240 700 560 700 {lab=sn}
N 240 1560 500 1560 {lab=ckb}
N 400 1860 460 1860 {lab=cki}
N 460 1780 460 1860 {lab=cki}
N 460 1780 560 1780 {lab=cki}
N 500 1500 500 1560 {lab=ckb}
N 500 1500 520 1500 {lab=ckb}
N 500 1560 500 1620 {lab=ckb}
N 500 1620 520 1620 {lab=ckb}
N 560 100 560 160 {lab=sp}
N 560 100 920 100 {lab=sp}
N 560 220 560 240 {lab=dp}
N 560 240 560 260 {lab=dp}
N 560 700 560 760 {lab=sn}
N 560 700 920 700 {lab=sn}
N 560 820 560 840 {lab=dn}
N 560 840 560 860 {lab=dn}
N 560 1470 560 1500 {lab=vdd}
N 560 1530 560 1560 {lab=ckt}
N 560 1560 560 1590 {lab=ckt}
N 560 1560 620 1560 {lab=ckt}
N 560 1620 560 1650 {lab=vss}
N 560 1780 560 1830 {lab=cki}
N 560 1780 880 1780 {lab=cki}
N 560 1890 560 1920 {lab=ckc}
N 560 1920 880 1920 {lab=ckc}
N 880 1780 880 1830 {lab=cki}
N 880 1890 880 1920 {lab=ckc}
N 880 1920 1000 1920 {lab=ckc}
N 920 100 920 160 {lab=sp}
N 920 220 920 260 {lab=hp}
N 920 260 1000 260 {lab=hp}
N 920 700 920 760 {lab=sn}
N 920 820 920 860 {lab=hn}
N 920 860 1000 860 {lab=hn}
N 1000 260 1200 260 {lab=hp}
N 1000 860 1200 860 {lab=hn}
N 1200 260 1520 260 {lab=hp}
N 1200 860 1520 860 {lab=hn}
N 1200 1560 1340 1560 {lab=en}
N 1340 1500 1340 1560 {lab=en}
N 1340 1500 1360 1500 {lab=en}
N 1340 1560 1340 1620 {lab=en}
N 1340 1620 1360 1620 {lab=en}
N 1400 1470 1400 1500 {lab=vdd}
N 1400 1530 1400 1560 {lab=enb}
N 1400 1560 1400 1590 {lab=enb}
N 1400 1560 1480 1560 {lab=enb}
N 1400 1620 1400 1650 {lab=vss}
N 1480 1560 1700 1560 {lab=enb}
N 1520 320 1520 340 {lab=gp}
N 1520 340 1600 340 {lab=gp}
N 1520 920 1520 940 {lab=gn}
N 1520 940 1600 940 {lab=gn}
N 1600 340 1880 340 {lab=gp}
N 1600 940 1880 940 {lab=gn}
N 1700 -260 1740 -260 {lab=ibias}
N 1700 1500 1700 1560 {lab=enb}
N 1700 1500 1720 1500 {lab=enb}
N 1700 1560 1700 1620 {lab=enb}
N 1700 1620 1720 1620 {lab=enb}
N 1740 -260 1740 -200 {lab=ibias}
N 1740 -260 1800 -260 {lab=ibias}
N 1740 -200 1760 -200 {lab=ibias}
N 1760 1470 1760 1500 {lab=vdd}
N 1760 1530 1760 1560 {lab=enx}
N 1760 1560 1760 1590 {lab=enx}
N 1760 1560 1840 1560 {lab=enx}
N 1760 1620 1760 1650 {lab=vss}
N 1800 -260 1800 -230 {lab=ibias}
N 1800 -260 2040 -260 {lab=ibias}
N 1800 -200 1800 -170 {lab=vss}
N 1840 1560 2060 1560 {lab=enx}
N 1880 340 2240 340 {lab=gp}
N 1880 400 2240 400 {lab=vcm}
N 1880 940 2240 940 {lab=gn}
N 1880 1000 2240 1000 {lab=vcm}
N 2030 -340 2030 -290 {lab=pb}
N 2030 -340 2060 -340 {lab=pb}
N 2030 -290 2100 -290 {lab=pb}
N 2040 -260 2040 -200 {lab=ibias}
N 2040 -200 2060 -200 {lab=ibias}
N 2060 1500 2060 1560 {lab=enx}
N 2060 1500 2080 1500 {lab=enx}
N 2060 1560 2060 1620 {lab=enx}
N 2060 1620 2080 1620 {lab=enx}
N 2100 -370 2100 -340 {lab=vdd}
N 2100 -310 2100 -290 {lab=pb}
N 2100 -290 2100 -260 {lab=pb}
N 2100 -290 2360 -290 {lab=pb}
N 2100 -260 2100 -230 {lab=pb}
N 2100 -200 2100 -170 {lab=vss}
N 2120 1470 2120 1500 {lab=vdd}
N 2120 1530 2120 1560 {lab=enxb}
N 2120 1560 2120 1590 {lab=enxb}
N 2120 1560 2180 1560 {lab=enxb}
N 2120 1620 2120 1650 {lab=vss}
N 2240 340 2700 340 {lab=gp}
N 2240 940 2700 940 {lab=gn}
N 2360 -420 2360 -340 {lab=pb}
N 2360 -420 2720 -420 {lab=pb}
N 2360 -340 2360 -290 {lab=pb}
N 2360 -340 2380 -340 {lab=pb}
N 2360 -250 2360 -200 {lab=vcasn}
N 2360 -250 2420 -250 {lab=vcasn}
N 2360 -200 2380 -200 {lab=vcasn}
N 2420 -370 2420 -340 {lab=vdd}
N 2420 -310 2420 -270 {lab=vcasn}
N 2420 -270 2420 -250 {lab=vcasn}
N 2420 -270 2660 -270 {lab=vcasn}
N 2420 -250 2420 -230 {lab=vcasn}
N 2420 -200 2420 -170 {lab=vss}
N 2660 -270 2660 0 {lab=vcasn}
N 2660 0 2660 650 {lab=vcasn}
N 2660 650 2720 650 {lab=vcasn}
N 2700 180 2700 340 {lab=gp}
N 2700 180 2760 180 {lab=gp}
N 2700 940 3020 940 {lab=gn}
N 2720 -420 2720 -20 {lab=pb}
N 2720 -20 2740 -20 {lab=pb}
N 2720 330 2720 650 {lab=vcasn}
N 2720 330 2760 330 {lab=vcasn}
N 2720 650 3040 650 {lab=vcasn}
N 2740 -20 2740 60 {lab=pb}
N 2740 -20 3060 -20 {lab=pb}
N 2740 60 2760 60 {lab=pb}
N 2740 450 2740 700 {lab=da}
N 2740 450 2760 450 {lab=da}
N 2740 700 2840 700 {lab=da}
N 2800 30 2800 60 {lab=vdd}
N 2800 90 2800 120 {lab=ta}
N 2800 120 2800 150 {lab=ta}
N 2800 120 2880 120 {lab=ta}
N 2800 150 2800 180 {lab=ta}
N 2800 210 2800 240 {lab=da}
N 2800 240 2800 300 {lab=da}
N 2800 240 2840 240 {lab=da}
N 2800 360 2800 390 {lab=xa}
N 2800 390 2800 420 {lab=xa}
N 2800 450 2800 480 {lab=vss}
N 2840 240 2840 700 {lab=da}
N 2840 700 3700 700 {lab=da}
N 2880 120 2930 120 {lab=ta}
N 2990 120 3100 120 {lab=tb}
N 3020 180 3020 940 {lab=gn}
N 3020 180 3080 180 {lab=gn}
N 3040 330 3040 650 {lab=vcasn}
N 3040 330 3080 330 {lab=vcasn}
N 3040 650 3360 650 {lab=vcasn}
N 3060 -20 3060 60 {lab=pb}
N 3060 -20 5620 -20 {lab=pb}
N 3060 60 3080 60 {lab=pb}
N 3060 450 3060 560 {lab=db}
N 3060 450 3080 450 {lab=db}
N 3060 560 3160 560 {lab=db}
N 3100 120 3120 120 {lab=tb}
N 3120 30 3120 60 {lab=vdd}
N 3120 90 3120 120 {lab=tb}
N 3120 120 3120 150 {lab=tb}
N 3120 150 3120 180 {lab=tb}
N 3120 210 3120 240 {lab=db}
N 3120 240 3120 300 {lab=db}
N 3120 240 3160 240 {lab=db}
N 3120 360 3120 390 {lab=xb}
N 3120 390 3120 420 {lab=xb}
N 3120 450 3120 480 {lab=vss}
N 3160 240 3160 560 {lab=db}
N 3160 560 3380 560 {lab=db}
N 3360 330 3360 650 {lab=vcasn}
N 3360 330 3400 330 {lab=vcasn}
N 3360 650 3680 650 {lab=vcasn}
N 3380 180 3380 240 {lab=pg}
N 3380 180 3400 180 {lab=pg}
N 3380 240 3440 240 {lab=pg}
N 3380 450 3380 560 {lab=db}
N 3380 450 3400 450 {lab=db}
N 3440 150 3440 180 {lab=vdd}
N 3440 210 3440 240 {lab=pg}
N 3440 240 3440 300 {lab=pg}
N 3440 240 4020 240 {lab=pg}
N 3440 360 3440 390 {lab=x6}
N 3440 390 3440 420 {lab=x6}
N 3440 450 3440 480 {lab=vss}
N 3680 330 3680 650 {lab=vcasn}
N 3680 330 3720 330 {lab=vcasn}
N 3700 450 3700 700 {lab=da}
N 3700 450 3720 450 {lab=da}
N 3760 300 4200 300 {lab=ns}
N 3760 360 3760 390 {lab=x5}
N 3760 390 3760 420 {lab=x5}
N 3760 450 3760 480 {lab=vss}
N 4020 180 4020 240 {lab=pg}
N 4020 180 4040 180 {lab=pg}
N 4080 150 4080 180 {lab=vdd}
N 4080 210 4080 270 {lab=ps}
N 4080 270 4400 270 {lab=ps}
N 4200 300 4200 400 {lab=ns}
N 4200 400 4200 520 {lab=ns}
N 4200 520 4400 520 {lab=ns}
N 4260 390 4260 1000 {lab=vdum}
N 4260 390 4400 390 {lab=vdum}
N 4260 1000 4260 1420 {lab=vdum}
N 4260 1420 5380 1420 {lab=vdum}
N 4400 270 4400 300 {lab=ps}
N 4400 270 4720 270 {lab=ps}
N 4400 360 4400 390 {lab=vdum}
N 4400 390 4400 420 {lab=vdum}
N 4400 480 4400 520 {lab=ns}
N 4400 520 4720 520 {lab=ns}
N 4720 270 4720 300 {lab=ps}
N 4720 360 4720 390 {lab=vtune}
N 4720 390 4720 420 {lab=vtune}
N 4720 390 4960 390 {lab=vtune}
N 4720 480 4720 520 {lab=ns}
N 4960 390 4960 820 {lab=vtune}
N 4960 390 5060 390 {lab=vtune}
N 4960 820 4960 1200 {lab=vtune}
N 4960 820 4980 820 {lab=vtune}
N 4960 1200 4980 1200 {lab=vtune}
N 5020 670 5020 700 {lab=vdd}
N 5020 730 5020 760 {lab=n1}
N 5020 760 5020 790 {lab=n1}
N 5020 760 5100 760 {lab=n1}
N 5020 850 5020 880 {lab=tn}
N 5020 880 5170 880 {lab=tn}
N 5020 1140 5020 1170 {lab=tp}
N 5020 1140 5170 1140 {lab=tp}
N 5020 1230 5020 1260 {lab=p1}
N 5020 1260 5020 1290 {lab=p1}
N 5020 1260 5100 1260 {lab=p1}
N 5020 1320 5020 1350 {lab=vss}
N 5060 700 5100 700 {lab=n1}
N 5060 1320 5100 1320 {lab=p1}
N 5100 700 5100 760 {lab=n1}
N 5100 700 5280 700 {lab=n1}
N 5100 1260 5100 1320 {lab=p1}
N 5100 1320 5280 1320 {lab=p1}
N 5170 880 5170 910 {lab=tn}
N 5170 880 5320 880 {lab=tn}
N 5170 940 5170 970 {lab=vss}
N 5170 1050 5170 1080 {lab=vdd}
N 5170 1110 5170 1140 {lab=tp}
N 5170 1140 5320 1140 {lab=tp}
N 5210 1080 5620 1080 {lab=pb}
N 5320 670 5320 700 {lab=vdd}
N 5320 730 5320 760 {lab=vdum}
N 5320 760 5320 790 {lab=vdum}
N 5320 760 5380 760 {lab=vdum}
N 5320 850 5320 880 {lab=tn}
N 5320 1140 5320 1170 {lab=tp}
N 5320 1230 5320 1260 {lab=vdum}
N 5320 1260 5320 1290 {lab=vdum}
N 5320 1260 5380 1260 {lab=vdum}
N 5320 1320 5320 1350 {lab=vss}
N 5360 820 5380 820 {lab=vdum}
N 5360 1200 5380 1200 {lab=vdum}
N 5380 760 5380 820 {lab=vdum}
N 5380 820 5380 980 {lab=vdum}
N 5380 980 5380 1200 {lab=vdum}
N 5380 980 5460 980 {lab=vdum}
N 5380 1200 5380 1260 {lab=vdum}
N 5380 1260 5380 1420 {lab=vdum}
N 5620 -20 5620 1080 {lab=pb}
C {sg13g2_pr/cap_cmim.sym} 100 100 3 0 {name=CCP hide_texts=true model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 370 0 0 {name=RBP hide_texts=true w=0.5u l=12.18u model=rppd body=vss spiceprefix=X b=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 190 0 0 {name=MSP hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 290 0 0 {name=CHP hide_texts=true model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 190 0 0 {name=MDP hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 290 0 0 {name=CDP hide_texts=true model=cap_cmim w=2.75u l=2.75u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 290 0 0 {name=MIP hide_texts=true l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 370 0 0 {name=MQP hide_texts=true l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 370 0 0 {name=MRP hide_texts=true l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 700 3 0 {name=CCN hide_texts=true model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 970 0 0 {name=RBN hide_texts=true w=0.5u l=12.18u model=rppd body=vss spiceprefix=X b=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 790 0 0 {name=MSN hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 890 0 0 {name=CHN hide_texts=true model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 790 0 0 {name=MDN hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 890 0 0 {name=CDN hide_texts=true model=cap_cmim w=2.75u l=2.75u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 890 0 0 {name=MIN hide_texts=true l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 970 0 0 {name=MQN hide_texts=true l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 970 0 0 {name=MRN hide_texts=true l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -250 450 0 0 {name=RVT hide_texts=true w=0.5u l=11.68u model=rppd body=vss spiceprefix=X b=13 m=1}
C {sg13g2_pr/rppd.sym} -250 550 0 0 {name=RVB hide_texts=true w=0.5u l=10.94u model=rppd body=vss spiceprefix=X b=4 m=1}
C {sg13g2_pr/cap_cmim.sym} -400 550 0 0 {name=CVCM hide_texts=true model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 60 0 0 {name=MTP hide_texts=true l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 60 0 0 {name=MTN hide_texts=true l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2960 120 3 0 {name=RDEG hide_texts=true w=0.5u l=8.635u model=rppd body=vss spiceprefix=X b=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 180 0 0 {name=M1 hide_texts=true l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 180 0 0 {name=M2 hide_texts=true l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 330 0 0 {name=MC3 hide_texts=true l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 450 0 0 {name=M3 hide_texts=true l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 330 0 0 {name=MC4 hide_texts=true l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 450 0 0 {name=M4 hide_texts=true l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 450 0 0 {name=M5 hide_texts=true l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 330 0 0 {name=MC5 hide_texts=true l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 450 0 0 {name=M6 hide_texts=true l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 330 0 0 {name=MC6 hide_texts=true l=0.45u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 180 0 0 {name=M7 hide_texts=true l=1.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 180 0 0 {name=M8 hide_texts=true l=1.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 330 0 0 {name=MPV hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 330 0 0 {name=MPD hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 450 0 0 {name=MSV hide_texts=true l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 450 0 0 {name=MSD hide_texts=true l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 700 0 1 {name=MNL1 hide_texts=true l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 700 0 0 {name=MNL2 hide_texts=true l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 820 0 0 {name=MN1 hide_texts=true l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5340 820 0 1 {name=MN2 hide_texts=true l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 940 0 0 {name=MNT hide_texts=true l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5190 1080 0 1 {name=MPT hide_texts=true l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 1200 0 0 {name=MP1 hide_texts=true l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5340 1200 0 1 {name=MP2 hide_texts=true l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 1320 0 1 {name=MPL1 hide_texts=true l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 1320 0 0 {name=MPL2 hide_texts=true l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5460 1010 0 0 {name=CDUM hide_texts=true model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -200 0 0 {name=MB1 hide_texts=true l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -200 0 0 {name=MB2 hide_texts=true l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -340 0 0 {name=MB3 hide_texts=true l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -340 0 0 {name=MTC hide_texts=true l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -200 0 0 {name=MCB hide_texts=true l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1500 0 0 {name=MCAP hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1620 0 0 {name=MCAN hide_texts=true l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1500 0 0 {name=MCBP hide_texts=true l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1620 0 0 {name=MCBN hide_texts=true l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1800 0 0 {name=MCCP hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1920 0 0 {name=MCCN hide_texts=true l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1860 0 0 {name=MCDN hide_texts=true l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1860 0 1 {name=MCDP hide_texts=true l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1500 0 0 {name=MEIP hide_texts=true l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1620 0 0 {name=MEIN hide_texts=true l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1500 0 0 {name=MEBP hide_texts=true l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1620 0 0 {name=MEBN hide_texts=true l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MECP hide_texts=true l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1620 0 0 {name=MECN hide_texts=true l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 0 100 0 0 {name=p0 lab=vcop}
C {ipin.sym} 0 700 0 0 {name=p1 lab=vcon}
C {ipin.sym} 0 1560 0 0 {name=p2 lab=ck_ref}
C {ipin.sym} 1200 1560 0 0 {name=p3 lab=en}
C {ipin.sym} 1700 -260 0 0 {name=p4 lab=ibias}
C {opin.sym} 5060 390 0 0 {name=p5 lab=vtune}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=vss}
C {lab_wire.sym} 240 100 0 0 {name=l1 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 190 0 0 {name=l2 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 560 190 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 240 0 0 {name=l4 sig_type=std_logic lab=dp}
C {lab_pin.sym} 560 320 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 190 0 0 {name=l6 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 920 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 260 0 0 {name=l8 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1200 320 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 290 0 0 {name=l10 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1520 290 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1600 340 0 0 {name=l12 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1840 370 0 0 {name=l13 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1880 370 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 370 0 0 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2240 370 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 700 0 0 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 520 790 0 0 {name=l18 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 560 790 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 560 840 0 0 {name=l20 sig_type=std_logic lab=dn}
C {lab_pin.sym} 560 920 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 790 0 0 {name=l22 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 920 790 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1000 860 0 0 {name=l24 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1200 920 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 890 0 0 {name=l26 sig_type=std_logic lab=ckc}
C {lab_pin.sym} 1520 890 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1600 940 0 0 {name=l28 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1840 970 0 0 {name=l29 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 1880 970 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 970 0 0 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2240 970 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -250 420 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -250 580 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 580 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} -120 500 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1800 -170 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -370 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -370 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -170 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2660 0 0 0 {name=l42 sig_type=std_logic lab=vcasn}
C {lab_wire.sym} 2100 -260 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2800 30 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2880 120 0 0 {name=l46 sig_type=std_logic lab=ta}
C {lab_wire.sym} 3100 120 0 0 {name=l47 sig_type=std_logic lab=tb}
C {lab_pin.sym} 2800 330 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 480 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 330 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 480 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3440 330 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3440 480 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 330 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 480 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2800 390 0 0 {name=l56 sig_type=std_logic lab=xa}
C {lab_wire.sym} 3120 390 0 0 {name=l57 sig_type=std_logic lab=xb}
C {lab_wire.sym} 3440 390 0 0 {name=l58 sig_type=std_logic lab=x6}
C {lab_wire.sym} 3760 390 0 0 {name=l59 sig_type=std_logic lab=x5}
C {lab_wire.sym} 2840 240 0 0 {name=l60 sig_type=std_logic lab=da}
C {lab_wire.sym} 3160 240 0 0 {name=l61 sig_type=std_logic lab=db}
C {lab_pin.sym} 3440 150 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4080 150 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3380 240 0 0 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4360 330 0 0 {name=l65 sig_type=std_logic lab=enx}
C {lab_pin.sym} 4400 330 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4360 450 0 0 {name=l67 sig_type=std_logic lab=enxb}
C {lab_pin.sym} 4400 450 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4680 330 0 0 {name=l69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4720 330 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 450 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 4720 450 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4080 270 0 0 {name=l73 sig_type=std_logic lab=ps}
C {lab_wire.sym} 4200 400 0 0 {name=l74 sig_type=std_logic lab=ns}
C {lab_pin.sym} 5020 670 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5320 670 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 820 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5320 820 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5170 970 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5130 940 0 0 {name=l80 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 5020 880 0 0 {name=l81 sig_type=std_logic lab=tn}
C {lab_wire.sym} 5100 760 0 0 {name=l82 sig_type=std_logic lab=n1}
C {lab_pin.sym} 5170 1050 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 1200 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5320 1200 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 5020 1140 0 0 {name=l86 sig_type=std_logic lab=tp}
C {lab_pin.sym} 5020 1350 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5320 1350 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_wire.sym} 5100 1260 0 0 {name=l89 sig_type=std_logic lab=p1}
C {lab_pin.sym} 5460 1040 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4260 1000 0 0 {name=l91 sig_type=std_logic lab=vdum}
C {lab_pin.sym} 200 1470 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1650 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1470 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1650 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1770 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1950 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 1560 0 0 {name=l98 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 1560 0 1 {name=l99 sig_type=std_logic lab=ckt}
C {lab_pin.sym} 520 1860 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1860 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1860 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1860 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1920 0 1 {name=l104 sig_type=std_logic lab=ckc}
C {lab_wire.sym} 400 1860 0 0 {name=l105 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1400 1470 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1650 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 1470 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1650 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1470 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1650 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1480 1560 0 0 {name=l112 sig_type=std_logic lab=enb}
C {lab_wire.sym} 1840 1560 0 0 {name=l113 sig_type=std_logic lab=enx}
C {lab_pin.sym} 2180 1560 0 1 {name=l114 sig_type=std_logic lab=enxb}
T {CCP 3.5u x 3.5u
blocks the 2.5 V tank level} 75 45 0 0 0.2 0.2 {}
T {RBP 0.5u/12.18u b=2
20k, far above the hold-side reactance
bent to fit the layout, 38u in all} 185 322 0 1 0.2 0.2 {}
T {MDP 2u/0.13u
dummy, same as the track switch} 605 166 0 0 0.2 0.2 {}
T {CDP 2.75u x 2.75u
hold cap plus the gate switch junction} 575 268 0 0 0.2 0.2 {}
T {MSP 2u/0.13u
track bandwidth well above fVCO} 965 166 0 0 0.2 0.2 {}
T {CHP 2.6u x 2.6u
10 fF hold, kT/C about 0.6 mV} 1215 268 0 0 0.2 0.2 {}
T {MIP 0.5u/0.13u
small to spare the held charge} 1565 266 0 0 0.2 0.2 {}
T {MQP 0.5u/0.13u
parks the pair at vcm in track} 1925 346 0 0 0.2 0.2 {}
T {MRP 0.3u/0.13u
parks the pair while disabled} 2285 346 0 0 0.2 0.2 {}
T {CCN 3.5u x 3.5u
blocks the 2.5 V tank level} 75 645 0 0 0.2 0.2 {}
T {RBN 0.5u/12.18u b=2
20k, far above the hold-side reactance
bent to fit the layout, 38u in all} 185 922 0 1 0.2 0.2 {}
T {MDN 2u/0.13u
dummy, same as the track switch} 605 766 0 0 0.2 0.2 {}
T {CDN 2.75u x 2.75u
hold cap plus the gate switch junction} 575 868 0 0 0.2 0.2 {}
T {MSN 2u/0.13u
track bandwidth well above fVCO} 965 766 0 0 0.2 0.2 {}
T {CHN 2.6u x 2.6u
10 fF hold, kT/C about 0.6 mV} 1215 868 0 0 0.2 0.2 {}
T {MIN 0.5u/0.13u
small to spare the held charge} 1565 866 0 0 0.2 0.2 {}
T {MQN 0.5u/0.13u
parks the pair at vcm in track} 1925 946 0 0 0.2 0.2 {}
T {MRN 0.3u/0.13u
parks the pair while disabled} 2285 946 0 0 0.2 0.2 {}
T {RVT 0.5u/11.68u b=13
vcm = vdd/4 at 10 uA
bent to fit the layout, 173u in all} -235 428 0 0 0.2 0.2 {}
T {RVB 0.5u/10.94u b=4
30k, bent to fit the layout, 57.6u in all} -235 528 0 0 0.2 0.2 {}
T {CVCM 18u x 18u
holds vcm through the clock edges} -415 528 0 1 0.2 0.2 {}
T {MB1 10u/1u
receives 50 uA} 1845 -224 0 0 0.2 0.2 {}
T {MB2 2.4u/1u
12 uA into the tail mirror} 2145 -224 0 0 0.2 0.2 {}
T {MB3 4u/1u
tail mirror reference} 2145 -364 0 0 0.2 0.2 {}
T {MTC 4u/1u
cascode bias current} 2465 -364 0 0 0.2 0.2 {}
T {MCB 1u/1u hv
diode, vcasn tracks the cascodes} 2465 -224 0 0 0.2 0.2 {}
T {MTP 4u/1u
12 uA per side} 2845 36 0 0 0.2 0.2 {}
T {MTN 4u/1u
12 uA per side} 3165 36 0 0 0.2 0.2 {}
T {RDEG 0.5u/8.635u b=1, 18u in all
Gm follows 1/R, bent for the layout} 2920 70 0 0 0.2 0.2 {}
T {M1 3u/0.13u
small gate spares the held charge} 2845 156 0 0 0.2 0.2 {}
T {M2 3u/0.13u
small gate spares the held charge} 3165 156 0 0 0.2 0.2 {}
T {MC3 18u/0.45u hv
same drain level as the output} 2845 306 0 0 0.2 0.2 {}
T {M3 9u/2u
L 2u for mirror accuracy} 2845 426 0 0 0.2 0.2 {}
T {MC4 18u/0.45u hv
same drain level as the output} 3165 306 0 0 0.2 0.2 {}
T {M4 9u/2u
L 2u for mirror accuracy} 3165 426 0 0 0.2 0.2 {}
T {MC6 18u/0.45u hv
same drain level as the output} 3485 306 0 0 0.2 0.2 {}
T {M6 9u/2u
mirrors I(M2) to the source side} 3485 426 0 0 0.2 0.2 {}
T {MC5 18u/0.45u hv
cascode of the sink} 3805 306 0 0 0.2 0.2 {}
T {M5 9u/2u
sinks I(M1)} 3805 426 0 0 0.2 0.2 {}
T {M7 32u/1.5u
saturated at vtune 1.0 V} 3485 156 0 0 0.2 0.2 {}
T {M8 32u/1.5u
sources I(M2), matches M7} 4125 156 0 0 0.2 0.2 {}
T {MPD 2u/0.13u
matches MPV, dummy side} 4445 306 0 0 0.2 0.2 {}
T {MSD 1u/0.13u
matches MSV, dummy side} 4445 426 0 0 0.2 0.2 {}
T {MPV 2u/0.13u
drop under 20 mV at vtune 1.0 V} 4765 306 0 0 0.2 0.2 {}
T {MSV 1u/0.13u
its gate kick cancels the MPV kick} 4765 426 0 0 0.2 0.2 {}
T {MNL1 8u/2u
weak inversion, saturated at vtune 1.0 V} 5040 612 0 0 0.2 0.2 {}
T {MNL2 8u/2u
matches MNL1} 5365 676 0 0 0.2 0.2 {}
T {MN1 2u/1u
n input for the upper range} 5065 796 0 0 0.2 0.2 {}
T {MN2 2u/1u
matches MN1} 5400 796 0 0 0.2 0.2 {}
T {MNT 2u/1u
10 uA from ibias} 5215 916 0 0 0.2 0.2 {}
T {MPT 4u/1u
12 uA from pb} 5230 1030 0 0 0.2 0.2 {}
T {MP1 4u/1u
p input for the lower range} 5065 1176 0 0 0.2 0.2 {}
T {MP2 4u/1u
matches MP1} 5400 1176 0 0 0.2 0.2 {}
T {MPL1 4u/2u
mirror load} 4975 1296 0 1 0.2 0.2 {}
T {MPL2 4u/2u
matches MPL1} 5400 1296 0 0 0.2 0.2 {}
T {CDUM 14u x 14u
follower compensation} 5475 988 0 0 0.2 0.2 {}
T {MCAP 2u/0.13u
track clock, first inverter} 245 1476 0 0 0.2 0.2 {}
T {MCAN 1u/0.13u
half the PMOS width} 245 1596 0 0 0.2 0.2 {}
T {MCBP 6u/0.13u, 3 fingers
18 fF of drawn clock wire} 605 1476 0 0 0.2 0.2 {}
T {MCBN 3u/0.13u, 3 fingers
half the PMOS width} 605 1596 0 0 0.2 0.2 {}
T {MCCP 2u/0.13u
antiphase clock} 245 1776 0 0 0.2 0.2 {}
T {MCCN 1u/0.13u
half the PMOS width} 245 1896 0 0 0.2 0.2 {}
T {MCDN 1u/0.13u
always on, one inverter of delay} 605 1836 0 0 0.2 0.2 {}
T {MCDP 2u/0.13u
always on, pairs with MCDN} 900 1940 0 0 0.2 0.2 {}
T {MEIP 1u/0.13u
first enable stage, minimum size} 1445 1476 0 0 0.2 0.2 {}
T {MEIN 0.5u/0.13u
half the PMOS width} 1445 1596 0 0 0.2 0.2 {}
T {MEBP 1u/0.13u
second enable stage} 1805 1476 0 0 0.2 0.2 {}
T {MEBN 0.5u/0.13u
half the PMOS width} 1805 1596 0 0 0.2 0.2 {}
T {MECP 1u/0.13u
third stage, dummy sink opens last} 2165 1476 0 0 0.2 0.2 {}
T {MECN 0.5u/0.13u
half the PMOS width} 2165 1596 0 0 0.2 0.2 {}
T {vcm divider} -460 350 0 0 0.35 0.35 {}
T {sampler P} 0 -20 0 0 0.35 0.35 {}
T {sampler N} 0 580 0 0 0.35 0.35 {}
T {bias} 1700 -480 0 0 0.35 0.35 {}
T {gm pump} 2800 -110 0 0 0.35 0.35 {}
T {output switches} 4400 205 0 0 0.35 0.35 {}
T {dummy follower} 5020 560 0 0 0.35 0.35 {}
T {clock} 0 1400 0 0 0.35 0.35 {}
T {enable} 1200 1400 0 0 0.35 0.35 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tspc_div6.sch  self-correcting TSPC divide-by-6
============================================================} -500 -760 0 0 0.4 0.4 {}
N 160 -270 160 -260 {lab=a0}
N 160 -260 20 -260 {lab=a0}
N 20 -210 20 -260 {lab=a0}
N 20 -260 20 -270 {lab=a0}
N 1120 -210 1120 -260 {lab=a1}
N 1120 -260 1260 -260 {lab=a1}
N 1120 -260 1120 -270 {lab=a1}
N 1260 -260 1260 -270 {lab=a1}
N 2220 -260 2360 -260 {lab=a2}
N 2220 -260 2220 -270 {lab=a2}
N 2220 -260 2220 -210 {lab=a2}
N 2360 -270 2360 -260 {lab=a2}
N -310 60 -30 60 {lab=d0}
N -310 60 -310 30 {lab=d0}
N -440 -150 -440 -110 {lab=d0}
N -440 -110 -320 -110 {lab=d0}
N -440 -110 -440 30 {lab=d0}
N -30 -300 -30 60 {lab=d0}
N -30 -300 -20 -300 {lab=d0}
N -320 30 -310 30 {lab=d0}
N -320 30 -320 -110 {lab=d0}
N -30 60 -20 60 {lab=d0}
N -320 -150 -320 -110 {lab=d0}
N -320 90 -320 150 {lab=e}
N -400 -220 -320 -220 {lab=h}
N -400 -220 -400 -210 {lab=h}
N -400 -220 -400 -270 {lab=h}
N -400 -210 -440 -210 {lab=h}
N -320 -220 -320 -210 {lab=h}
N 3320 -150 3320 30 {lab=outb}
N 3320 -150 3330 -150 {lab=outb}
N 3410 -180 3420 -180 {lab=outb}
N 3410 -180 3410 60 {lab=outb}
N 3410 -180 3330 -180 {lab=outb}
N 3330 -150 3330 -180 {lab=outb}
N 3410 60 3420 60 {lab=outb}
N 790 -180 870 -180 {lab=q0}
N 790 -180 790 -150 {lab=q0}
N 1080 -300 870 -300 {lab=q0}
N 930 60 1000 60 {lab=q0}
N 930 60 930 20 {lab=q0}
N 1000 60 1000 350 {lab=q0}
N 1000 60 1080 60 {lab=q0}
N 870 -180 880 -180 {lab=q0}
N 870 -180 870 20 {lab=q0}
N 870 -180 870 -300 {lab=q0}
N 870 60 880 60 {lab=q0}
N 870 60 870 20 {lab=q0}
N 790 -150 780 -150 {lab=q0}
N 870 20 930 20 {lab=q0}
N 780 -150 780 30 {lab=q0}
N 1970 -180 1970 20 {lab=q1}
N 1970 -180 1970 -300 {lab=q1}
N 1970 -180 1890 -180 {lab=q1}
N 1970 -180 1980 -180 {lab=q1}
N 1880 -130 -370 -130 {lab=q1}
N 1880 -130 1880 30 {lab=q1}
N 1880 -130 1880 -150 {lab=q1}
N -370 180 -370 -130 {lab=q1}
N -370 180 -360 180 {lab=q1}
N 1970 60 1970 20 {lab=q1}
N 1970 60 1980 60 {lab=q1}
N 1970 -300 2180 -300 {lab=q1}
N 2030 60 2030 20 {lab=q1}
N 2030 60 2100 60 {lab=q1}
N 1880 -150 1890 -150 {lab=q1}
N 1890 -150 1890 -180 {lab=q1}
N 2100 60 2180 60 {lab=q1}
N 2100 60 2100 350 {lab=q1}
N -370 -180 -360 -180 {lab=q1}
N -370 -180 -370 -130 {lab=q1}
N 1970 20 2030 20 {lab=q1}
N 3130 -180 3270 -180 {lab=q2}
N 3130 -180 3130 -140 {lab=q2}
N 2990 -180 2990 -150 {lab=q2}
N 2990 -180 3070 -180 {lab=q2}
N 3270 -180 3280 -180 {lab=q2}
N 3270 -180 3270 60 {lab=q2}
N 2980 -150 2990 -150 {lab=q2}
N 2980 -150 2980 -120 {lab=q2}
N 3070 -140 3130 -140 {lab=q2}
N 3070 -140 3070 -180 {lab=q2}
N 3070 -140 3070 60 {lab=q2}
N 3070 -180 3080 -180 {lab=q2}
N -500 -300 -500 -120 {lab=q2}
N -500 -300 -440 -300 {lab=q2}
N 2980 -120 2980 30 {lab=q2}
N 2980 -120 -500 -120 {lab=q2}
N -500 60 -480 60 {lab=q2}
N -500 60 -500 -120 {lab=q2}
N 3270 60 3280 60 {lab=q2}
N 3070 60 3080 60 {lab=q2}
N 330 -180 330 -140 {lab=qb0}
N 330 -180 420 -180 {lab=qb0}
N 730 -180 740 -180 {lab=qb0}
N 730 -180 730 -140 {lab=qb0}
N 730 -180 630 -180 {lab=qb0}
N -490 -140 -430 -140 {lab=qb0}
N -490 -140 -490 -180 {lab=qb0}
N 920 30 920 -140 {lab=qb0}
N 330 -140 620 -140 {lab=qb0}
N 330 -140 -430 -140 {lab=qb0}
N 620 -140 620 30 {lab=qb0}
N 620 -140 620 -150 {lab=qb0}
N 630 -180 630 -150 {lab=qb0}
N -430 -140 -430 60 {lab=qb0}
N 730 60 740 60 {lab=qb0}
N 730 60 730 -140 {lab=qb0}
N 630 -150 620 -150 {lab=qb0}
N -490 -180 -480 -180 {lab=qb0}
N 730 -140 920 -140 {lab=qb0}
N 920 -140 920 -150 {lab=qb0}
N -430 60 -360 60 {lab=qb0}
N 1730 -180 1730 -220 {lab=qb1}
N 1730 -180 1730 -150 {lab=qb1}
N 1730 -180 1830 -180 {lab=qb1}
N 1720 -150 1730 -150 {lab=qb1}
N 1720 -150 1720 30 {lab=qb1}
N 1510 -180 1520 -180 {lab=qb1}
N 1510 -180 1510 -220 {lab=qb1}
N 1830 -180 1830 -140 {lab=qb1}
N 1830 -180 1840 -180 {lab=qb1}
N 2020 -140 1830 -140 {lab=qb1}
N 2020 -140 2020 30 {lab=qb1}
N 2020 -140 2020 -150 {lab=qb1}
N 1830 -140 1830 60 {lab=qb1}
N 1730 -220 1510 -220 {lab=qb1}
N 1830 60 1840 60 {lab=qb1}
N 2830 -180 2930 -180 {lab=qb2}
N 2830 -180 2830 -150 {lab=qb2}
N 2930 -130 2930 -180 {lab=qb2}
N 2930 -130 3120 -130 {lab=qb2}
N 2930 -130 2930 60 {lab=qb2}
N 2820 -130 2610 -130 {lab=qb2}
N 2820 -130 2820 30 {lab=qb2}
N 2820 -130 2820 -150 {lab=qb2}
N 2930 -180 2940 -180 {lab=qb2}
N 3120 -130 3120 -150 {lab=qb2}
N 3120 -130 3120 30 {lab=qb2}
N 2820 -150 2830 -150 {lab=qb2}
N 2610 -130 2610 -180 {lab=qb2}
N 2610 -180 2620 -180 {lab=qb2}
N 2930 60 2940 60 {lab=qb2}
N 320 140 470 140 {lab=s0}
N 320 140 320 90 {lab=s0}
N 320 140 320 150 {lab=s0}
N 470 210 470 140 {lab=s0}
N 470 210 460 210 {lab=s0}
N 1420 90 1420 140 {lab=s1}
N 1570 140 1420 140 {lab=s1}
N 1570 140 1570 210 {lab=s1}
N 1420 140 1420 150 {lab=s1}
N 1570 210 1560 210 {lab=s1}
N 2520 90 2520 140 {lab=s2}
N 2520 140 2670 140 {lab=s2}
N 2520 140 2520 150 {lab=s2}
N 2670 140 2670 210 {lab=s2}
N 2660 210 2670 210 {lab=s2}
N 620 150 620 90 {lab=t0}
N 1720 150 1720 90 {lab=t1}
N 2820 150 2820 90 {lab=t2}
N 320 -270 320 -210 {lab=w0}
N 1420 -210 1420 -270 {lab=w1}
N 2520 -210 2520 -270 {lab=w2}
N 160 -100 160 -150 {lab=x0}
N 160 -100 100 -100 {lab=x0}
N 160 -100 160 10 {lab=x0}
N 160 10 160 60 {lab=x0}
N 160 10 330 10 {lab=x0}
N 20 -100 20 -150 {lab=x0}
N 20 -100 100 -100 {lab=x0}
N 20 -100 20 30 {lab=x0}
N 120 -300 100 -300 {lab=x0}
N 160 60 280 60 {lab=x0}
N 420 180 330 180 {lab=x0}
N 100 -300 100 -100 {lab=x0}
N 330 180 330 10 {lab=x0}
N 1120 -150 1120 -110 {lab=x1}
N 1200 -300 1200 -110 {lab=x1}
N 1200 -300 1220 -300 {lab=x1}
N 1260 -110 1260 20 {lab=x1}
N 1260 -110 1260 -150 {lab=x1}
N 1260 -110 1200 -110 {lab=x1}
N 1200 -110 1120 -110 {lab=x1}
N 1120 -110 1120 30 {lab=x1}
N 1260 20 1430 20 {lab=x1}
N 1260 20 1260 60 {lab=x1}
N 1430 20 1430 180 {lab=x1}
N 1430 180 1520 180 {lab=x1}
N 1260 60 1380 60 {lab=x1}
N 2620 180 2530 180 {lab=x2}
N 2360 20 2530 20 {lab=x2}
N 2360 20 2360 60 {lab=x2}
N 2360 20 2360 -130 {lab=x2}
N 2480 60 2360 60 {lab=x2}
N 2300 -130 2220 -130 {lab=x2}
N 2300 -130 2300 -300 {lab=x2}
N 2300 -130 2360 -130 {lab=x2}
N 2220 -130 2220 30 {lab=x2}
N 2220 -130 2220 -150 {lab=x2}
N 2530 180 2530 20 {lab=x2}
N 2300 -300 2320 -300 {lab=x2}
N 2360 -130 2360 -150 {lab=x2}
N 570 180 570 -180 {lab=y0}
N 570 180 580 180 {lab=y0}
N 320 -110 320 20 {lab=y0}
N 320 -110 320 -150 {lab=y0}
N 320 -110 110 -110 {lab=y0}
N 110 -180 120 -180 {lab=y0}
N 110 -180 110 -110 {lab=y0}
N 320 20 320 30 {lab=y0}
N 320 20 460 20 {lab=y0}
N 460 20 460 30 {lab=y0}
N 460 20 460 -150 {lab=y0}
N 470 -150 470 -180 {lab=y0}
N 470 -150 460 -150 {lab=y0}
N 470 -180 570 -180 {lab=y0}
N 570 -180 580 -180 {lab=y0}
N 1210 -140 1420 -140 {lab=y1}
N 1210 -140 1210 -180 {lab=y1}
N 1670 -180 1570 -180 {lab=y1}
N 1670 -180 1670 180 {lab=y1}
N 1670 -180 1680 -180 {lab=y1}
N 1670 180 1680 180 {lab=y1}
N 1420 -140 1560 -140 {lab=y1}
N 1420 -140 1420 30 {lab=y1}
N 1420 -140 1420 -150 {lab=y1}
N 1560 -140 1560 30 {lab=y1}
N 1560 -140 1560 -150 {lab=y1}
N 1570 -180 1570 -150 {lab=y1}
N 1560 -150 1570 -150 {lab=y1}
N 1210 -180 1220 -180 {lab=y1}
N 2770 -180 2670 -180 {lab=y2}
N 2770 -180 2770 180 {lab=y2}
N 2770 -180 2780 -180 {lab=y2}
N 2520 -140 2660 -140 {lab=y2}
N 2520 -140 2310 -140 {lab=y2}
N 2520 -140 2520 30 {lab=y2}
N 2520 -140 2520 -150 {lab=y2}
N 2660 -140 2660 30 {lab=y2}
N 2660 -140 2660 -150 {lab=y2}
N 2310 -180 2320 -180 {lab=y2}
N 2310 -180 2310 -140 {lab=y2}
N 2670 -180 2670 -150 {lab=y2}
N 2770 180 2780 180 {lab=y2}
N 2670 -150 2660 -150 {lab=y2}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -300 0 0 {name=MA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -180 0 0 {name=MA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -180 0 0 {name=MA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 60 0 0 {name=MA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 60 0 0 {name=MA5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 180 0 0 {name=MA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1_0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP2_0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=MKA_0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -180 0 0 {name=MKX_0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP6_0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=MP3_0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=MN2_0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=MN3_0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=MN7_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 180 0 0 {name=MPX_0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -180 0 0 {name=MKY_0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=MP4_0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN4_0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MN5_0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -180 0 0 {name=MI0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MI0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -180 0 0 {name=MKQ0p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MKQ0n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 380 0 0 {name=C0 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MP1_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -180 0 0 {name=MP2_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MN1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 0 {name=MKA_1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -180 0 0 {name=MKX_1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MP6_1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MP3_1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=MN2_1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=MN3_1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 60 0 0 {name=MN7_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 180 0 0 {name=MPX_1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -180 0 0 {name=MKY_1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 0 {name=MP4_1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=MN4_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=MN5_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -180 0 0 {name=MI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 60 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -180 0 0 {name=MKQ1p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MKQ1n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 380 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MP1_2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -180 0 0 {name=MP2_2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 60 0 0 {name=MN1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -300 0 0 {name=MKA_2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -180 0 0 {name=MKX_2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MP6_2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -180 0 0 {name=MP3_2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 60 0 0 {name=MN2_2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 180 0 0 {name=MN3_2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 60 0 0 {name=MN7_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 180 0 0 {name=MPX_2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -180 0 0 {name=MKY_2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -180 0 0 {name=MP4_2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 60 0 0 {name=MN4_2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 180 0 0 {name=MN5_2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -180 0 0 {name=MI2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 60 0 0 {name=MI2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -180 0 0 {name=MKQ2p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 60 0 0 {name=MKQ2n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -180 0 0 {name=MB1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 60 0 0 {name=MB1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -180 0 0 {name=MB2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 60 0 0 {name=MB2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3580 380 0 0 {name=CWo model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -200 380 0 0 {name=CWc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -440 -180 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -330 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -300 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -180 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 180 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 210 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 350 0 0 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} -200 410 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -180 0 0 {name=l12 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -330 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -210 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -180 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 -180 0 0 {name=l23 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 180 0 0 {name=l24 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -180 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 180 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 210 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l31 sig_type=std_logic lab=rst}
C {lab_pin.sym} 460 -210 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -180 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 60 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 90 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 150 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 180 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 60 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -210 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -180 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 60 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 210 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -210 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -180 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 60 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 90 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -210 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -180 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 60 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 410 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -180 0 0 {name=l53 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 -330 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -180 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 60 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 90 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -330 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -300 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -210 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -180 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l63 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1380 -180 0 0 {name=l64 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1380 180 0 0 {name=l65 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 -330 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -180 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 60 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 180 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 210 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 60 0 0 {name=l72 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1560 -210 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -180 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 60 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 90 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 150 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 180 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 60 0 0 {name=l79 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1720 -210 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -180 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 60 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 180 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 210 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -210 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -180 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 60 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 90 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -210 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -180 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 60 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 90 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 410 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -180 0 0 {name=l94 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2220 -330 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -180 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 60 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 90 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 -330 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -300 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -210 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -180 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -300 0 0 {name=l104 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2480 -180 0 0 {name=l105 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2480 180 0 0 {name=l106 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2520 -330 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -180 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 60 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 180 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 210 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 60 0 0 {name=l113 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2660 -210 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 -180 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 60 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 90 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 150 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 180 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 60 0 0 {name=l120 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2820 -210 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -180 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 60 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 180 0 1 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 210 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -210 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -180 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 60 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 90 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -210 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 -180 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 60 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 90 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -210 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -180 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 60 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 90 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 -210 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 -180 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 -150 0 1 {name=l140 sig_type=std_logic lab=out}
C {lab_pin.sym} 3460 30 0 1 {name=l141 sig_type=std_logic lab=out}
C {lab_pin.sym} 3460 60 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 90 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 350 0 0 {name=l144 sig_type=std_logic lab=out}
C {lab_pin.sym} 3580 410 0 0 {name=l145 sig_type=std_logic lab=vss}
C {ipin.sym} -460 -620 0 0 {name=p146 lab=ck}
C {ipin.sym} -460 -590 0 0 {name=p147 lab=rst}
C {opin.sym} -460 -560 0 0 {name=p148 lab=out}
C {iopin.sym} -460 -530 0 0 {name=p149 lab=vdd}
C {iopin.sym} -460 -500 0 0 {name=p150 lab=vss}
C {lab_wire.sym} -50 -140 0 0 {name=w151 sig_type=std_logic lab=qb0}
C {lab_wire.sym} 760 -130 0 0 {name=w152 sig_type=std_logic lab=q1}
C {lab_wire.sym} 1240 -120 0 0 {name=w153 sig_type=std_logic lab=q2}
C {lab_wire.sym} 570 0 0 0 {name=w154 sig_type=std_logic lab=y0}
C {lab_wire.sym} 1000 200 0 0 {name=w155 sig_type=std_logic lab=q0}
C {lab_wire.sym} 1670 0 0 0 {name=w156 sig_type=std_logic lab=y1}
C {lab_wire.sym} 1620 -220 0 0 {name=w157 sig_type=std_logic lab=qb1}
C {lab_wire.sym} 2770 0 0 0 {name=w158 sig_type=std_logic lab=y2}
C {lab_wire.sym} 2720 -130 0 0 {name=w159 sig_type=std_logic lab=qb2}
C {lab_wire.sym} -30 -110 0 0 {name=w160 sig_type=std_logic lab=d0}
C {lab_wire.sym} 100 -200 0 0 {name=w161 sig_type=std_logic lab=x0}
C {lab_wire.sym} 1200 -210 0 0 {name=w162 sig_type=std_logic lab=x1}
C {lab_wire.sym} 2440 20 0 0 {name=w163 sig_type=std_logic lab=x2}
C {lab_wire.sym} 3410 -60 0 0 {name=w164 sig_type=std_logic lab=outb}
C {lab_wire.sym} -360 -220 0 0 {name=w165 sig_type=std_logic lab=h}
C {lab_wire.sym} 90 -260 0 0 {name=w166 sig_type=std_logic lab=a0}
C {lab_wire.sym} 390 140 0 0 {name=w167 sig_type=std_logic lab=s0}
C {lab_wire.sym} 1190 -260 0 0 {name=w168 sig_type=std_logic lab=a1}
C {lab_wire.sym} 1500 140 0 0 {name=w169 sig_type=std_logic lab=s1}
C {lab_wire.sym} 2290 -260 0 0 {name=w170 sig_type=std_logic lab=a2}
C {lab_wire.sym} 2590 140 0 0 {name=w171 sig_type=std_logic lab=s2}
C {lab_wire.sym} -320 120 0 0 {name=w172 sig_type=std_logic lab=e}
C {lab_wire.sym} 320 -240 0 0 {name=w173 sig_type=std_logic lab=w0}
C {lab_wire.sym} 620 120 0 0 {name=w174 sig_type=std_logic lab=t0}
C {lab_wire.sym} 1420 -240 0 0 {name=w175 sig_type=std_logic lab=w1}
C {lab_wire.sym} 1720 120 0 0 {name=w176 sig_type=std_logic lab=t1}
C {lab_wire.sym} 2520 -240 0 0 {name=w177 sig_type=std_logic lab=w2}
C {lab_wire.sym} 2820 120 0 0 {name=w178 sig_type=std_logic lab=t2}
T {d0 = !q2 & (q0 | !q1) sends the 010 and 101 loop into the count} -460 -440 0 0 0.25 0.25 {}
T {weak keepers hold the dynamic nodes while the clock is stopped} -460 -410 0 0 0.25 0.25 {}
T {MA1 AOI21 pull-up} -480 -260 0 0 0.2 0.2 {}
T {MA4 AOI21 pull-down} -520 100 0 0 0.2 0.2 {}
T {MP1_0 1u, data pull-up} -60 -260 0 0 0.2 0.2 {}
T {MP2_0 1u, clock gate of x} -60 -140 0 0 0.2 0.2 {}
T {MN1_0 0.5u, discharges x} -60 100 0 0 0.2 0.2 {}
T {MKA_0 weak, holds a at vdd} 80 -260 0 0 0.2 0.2 {}
T {MKX_0 weak, holds x high} 80 -140 0 0 0.2 0.2 {}
T {MP6_0 1.2u, no precharge in reset} 240 -260 0 0 0.2 0.2 {}
T {MP3_0 1.2u, precharges y} 240 -140 0 0 0.2 0.2 {}
T {MN2_0 1.2u, fast y fall} 240 100 0 0 0.2 0.2 {}
T {MN3_0 1.2u, evaluate clock} 240 220 0 0 0.2 0.2 {}
T {MN7_0 0.3u, y low in reset} 380 100 0 0 0.2 0.2 {}
T {MPX_0 weak, lifts s while x is low} 380 220 0 0 0.2 0.2 {}
T {MKY_0 weak, holds y high} 380 -140 0 0 0.2 0.2 {}
T {MP4_0 2u, lifts qb past its keeper at ss and -40 C} 540 -140 0 0 0.2 0.2 {}
T {MN4_0 1u, clock of qb} 540 100 0 0 0.2 0.2 {}
T {MN5_0 1u} 540 220 0 0 0.2 0.2 {}
T {MI0p output inverter} 700 -140 0 0 0.2 0.2 {}
T {MKQ0p weak keeper of qb} 840 -140 0 0 0.2 0.2 {}
T {C0 q0 route} 1020 380 0 0 0.2 0.2 {}
T {MP1_1 1u, data pull-up} 1040 -260 0 0 0.2 0.2 {}
T {MP2_1 1u, clock gate of x} 1040 -140 0 0 0.2 0.2 {}
T {MN1_1 0.5u, discharges x} 1040 100 0 0 0.2 0.2 {}
T {MKA_1 weak, holds a at vdd} 1180 -260 0 0 0.2 0.2 {}
T {MKX_1 weak, holds x high} 1180 -140 0 0 0.2 0.2 {}
T {MP6_1 1.2u, no precharge in reset} 1340 -260 0 0 0.2 0.2 {}
T {MP3_1 1.2u, precharges y} 1340 -140 0 0 0.2 0.2 {}
T {MN2_1 1.2u, fast y fall} 1340 100 0 0 0.2 0.2 {}
T {MN3_1 1.2u, evaluate clock} 1340 220 0 0 0.2 0.2 {}
T {MN7_1 0.3u, y low in reset} 1480 100 0 0 0.2 0.2 {}
T {MPX_1 weak, lifts s while x is low} 1480 220 0 0 0.2 0.2 {}
T {MKY_1 weak, holds y high} 1480 -140 0 0 0.2 0.2 {}
T {MP4_1 2u, lifts qb past its keeper at ss and -40 C} 1640 -140 0 0 0.2 0.2 {}
T {MN4_1 1u, clock of qb} 1640 100 0 0 0.2 0.2 {}
T {MN5_1 1u} 1640 220 0 0 0.2 0.2 {}
T {MI1p output inverter} 1800 -140 0 0 0.2 0.2 {}
T {MKQ1p weak keeper of qb} 1940 -140 0 0 0.2 0.2 {}
T {C1 q1 route} 2120 380 0 0 0.2 0.2 {}
T {MP1_2 1u, data pull-up} 2140 -260 0 0 0.2 0.2 {}
T {MP2_2 1u, clock gate of x} 2140 -140 0 0 0.2 0.2 {}
T {MN1_2 0.5u, discharges x} 2140 100 0 0 0.2 0.2 {}
T {MKA_2 weak, holds a at vdd} 2280 -260 0 0 0.2 0.2 {}
T {MKX_2 weak, holds x high} 2280 -140 0 0 0.2 0.2 {}
T {MP6_2 1.2u, no precharge in reset} 2440 -260 0 0 0.2 0.2 {}
T {MP3_2 1.2u, precharges y} 2440 -140 0 0 0.2 0.2 {}
T {MN2_2 1.2u, fast y fall} 2440 100 0 0 0.2 0.2 {}
T {MN3_2 1.2u, evaluate clock} 2440 220 0 0 0.2 0.2 {}
T {MN7_2 0.3u, y low in reset} 2580 100 0 0 0.2 0.2 {}
T {MPX_2 weak, lifts s while x is low} 2580 220 0 0 0.2 0.2 {}
T {MKY_2 weak, holds y high} 2580 -140 0 0 0.2 0.2 {}
T {MP4_2 2u, lifts qb past its keeper at ss and -40 C} 2740 -140 0 0 0.2 0.2 {}
T {MN4_2 1u, clock of qb} 2740 100 0 0 0.2 0.2 {}
T {MN5_2 1u} 2740 220 0 0 0.2 0.2 {}
T {MI2p output inverter} 2900 -140 0 0 0.2 0.2 {}
T {MKQ2p weak keeper of qb} 3040 -140 0 0 0.2 0.2 {}
T {MB1p buffer} 3240 -140 0 0 0.2 0.2 {}
T {MB2p drives pfd and tspc_div4} 3380 -140 0 0 0.2 0.2 {}
T {CWo fb400 route} 3600 380 0 0 0.2 0.2 {}
T {CWc clock route} -180 380 0 0 0.2 0.2 {}
T {MA2 AOI21, qb0 input} -520 -140 0 0 0.2 0.2 {}
T {MA3 AOI21, q1 input} -400 -140 0 0 0.2 0.2 {}
T {MA5 0.3u, stacked with MA6} -400 100 0 0 0.2 0.2 {}
T {MA6 0.3u, q1 input} -400 220 0 0 0.2 0.2 {}
T {MI0n half of MI0p} 700 100 0 0 0.2 0.2 {}
T {MKQ0n weak, holds qb low} 840 100 0 0 0.2 0.2 {}
T {MI1n half of MI1p} 1800 100 0 0 0.2 0.2 {}
T {MKQ1n weak, holds qb low} 1940 100 0 0 0.2 0.2 {}
T {MI2n half of MI2p} 2900 100 0 0 0.2 0.2 {}
T {MKQ2n weak, holds qb low} 3040 100 0 0 0.2 0.2 {}
T {MB1n half of MB1p} 3240 100 0 0 0.2 0.2 {}
T {MB2n half of MB2p} 3380 100 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tspc_div4.sch  TSPC divide-by-4, Johnson counter
============================================================} -200 -700 0 0 0.4 0.4 {}
N 160 -270 160 -260 {lab=a0}
N 160 -260 20 -260 {lab=a0}
N 20 -210 20 -260 {lab=a0}
N 20 -260 20 -270 {lab=a0}
N 1120 -210 1120 -260 {lab=a1}
N 1120 -260 1260 -260 {lab=a1}
N 1120 -260 1120 -270 {lab=a1}
N 1260 -260 1260 -270 {lab=a1}
N 2230 -150 2230 -180 {lab=outb}
N 2230 -150 2220 -150 {lab=outb}
N 2230 -180 2310 -180 {lab=outb}
N 2310 -180 2320 -180 {lab=outb}
N 2310 -180 2310 60 {lab=outb}
N 2310 60 2320 60 {lab=outb}
N 2220 -150 2220 30 {lab=outb}
N 410 -180 410 -130 {lab=qb0}
N 410 -180 420 -180 {lab=qb0}
N 620 -130 620 30 {lab=qb0}
N 620 -130 620 -150 {lab=qb0}
N 620 -130 410 -130 {lab=qb0}
N 730 -180 740 -180 {lab=qb0}
N 730 -180 730 -140 {lab=qb0}
N 730 -180 630 -180 {lab=qb0}
N 920 30 920 -140 {lab=qb0}
N 630 -180 630 -150 {lab=qb0}
N 730 60 740 60 {lab=qb0}
N 730 60 730 -140 {lab=qb0}
N 630 -150 620 -150 {lab=qb0}
N 730 -140 920 -140 {lab=qb0}
N 920 -140 920 -150 {lab=qb0}
N 1720 -150 1730 -150 {lab=qb1}
N 1720 -150 1720 -140 {lab=qb1}
N 1730 -150 1730 -180 {lab=qb1}
N -30 -220 -30 -300 {lab=qb1}
N -30 -220 -30 60 {lab=qb1}
N -30 -220 1430 -220 {lab=qb1}
N 1430 -180 1510 -180 {lab=qb1}
N 1430 -180 1430 -220 {lab=qb1}
N -30 -300 -20 -300 {lab=qb1}
N 1510 -180 1510 -140 {lab=qb1}
N 1510 -180 1520 -180 {lab=qb1}
N 1720 -140 1510 -140 {lab=qb1}
N 1720 -140 1720 30 {lab=qb1}
N 2020 -140 2020 30 {lab=qb1}
N 2020 -140 1830 -140 {lab=qb1}
N 2020 -140 2020 -150 {lab=qb1}
N -30 60 -20 60 {lab=qb1}
N 1830 -140 1830 60 {lab=qb1}
N 1830 -140 1830 -180 {lab=qb1}
N 1830 -180 1840 -180 {lab=qb1}
N 1830 -180 1730 -180 {lab=qb1}
N 1830 60 1840 60 {lab=qb1}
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
N 620 150 620 90 {lab=t0}
N 1720 150 1720 90 {lab=t1}
N 320 -270 320 -210 {lab=w0}
N 1420 -210 1420 -270 {lab=w1}
N 160 20 160 -130 {lab=x0}
N 160 20 330 20 {lab=x0}
N 160 20 160 60 {lab=x0}
N 100 -130 20 -130 {lab=x0}
N 100 -130 160 -130 {lab=x0}
N 100 -130 100 -300 {lab=x0}
N 160 -130 160 -150 {lab=x0}
N 120 -300 100 -300 {lab=x0}
N 160 60 280 60 {lab=x0}
N 420 180 330 180 {lab=x0}
N 20 -130 20 30 {lab=x0}
N 20 -130 20 -150 {lab=x0}
N 330 180 330 20 {lab=x0}
N 1120 -150 1120 -130 {lab=x1}
N 1200 -300 1200 -130 {lab=x1}
N 1200 -300 1220 -300 {lab=x1}
N 1260 -130 1200 -130 {lab=x1}
N 1260 -130 1260 20 {lab=x1}
N 1260 -130 1260 -150 {lab=x1}
N 1120 -130 1200 -130 {lab=x1}
N 1120 -130 1120 30 {lab=x1}
N 1260 20 1430 20 {lab=x1}
N 1260 20 1260 60 {lab=x1}
N 1430 20 1430 180 {lab=x1}
N 1430 180 1520 180 {lab=x1}
N 1260 60 1380 60 {lab=x1}
N 320 -140 110 -140 {lab=y0}
N 320 -140 320 -150 {lab=y0}
N 320 -140 460 -140 {lab=y0}
N 320 -140 320 30 {lab=y0}
N 570 180 570 -180 {lab=y0}
N 570 180 580 180 {lab=y0}
N 110 -140 110 -180 {lab=y0}
N 110 -180 120 -180 {lab=y0}
N 460 -140 460 30 {lab=y0}
N 460 -140 460 -150 {lab=y0}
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
N 1420 -140 1420 -130 {lab=y1}
N 1420 -140 1420 -150 {lab=y1}
N 1420 30 1420 -130 {lab=y1}
N 1560 -130 1560 -150 {lab=y1}
N 1560 -130 1420 -130 {lab=y1}
N 1560 -130 1560 30 {lab=y1}
N 1570 -180 1570 -150 {lab=y1}
N 1560 -150 1570 -150 {lab=y1}
N 1210 -180 1220 -180 {lab=y1}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=MP4_0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN4_0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MN5_0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -180 0 0 {name=MI0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 0 {name=MI0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -180 0 0 {name=MKQ0p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MKQ0n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 0 {name=MP4_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 60 0 0 {name=MN4_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=MN5_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -180 0 0 {name=MI1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 60 0 0 {name=MI1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -180 0 0 {name=MKQ1p l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MKQ1n l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -180 0 0 {name=MB1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 60 0 0 {name=MB1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -180 0 0 {name=MB2p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 60 0 0 {name=MB2n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 380 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 380 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2480 380 0 0 {name=CWo model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l1 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -210 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -180 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l11 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 -180 0 0 {name=l12 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 180 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 -330 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -180 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 180 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 210 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l20 sig_type=std_logic lab=rst}
C {lab_pin.sym} 460 -210 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -180 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 90 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 150 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 180 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 60 0 0 {name=l27 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 -210 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -180 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 210 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -210 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -180 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -150 0 1 {name=l35 sig_type=std_logic lab=q0}
C {lab_pin.sym} 780 30 0 1 {name=l36 sig_type=std_logic lab=q0}
C {lab_pin.sym} 780 60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 90 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -180 0 0 {name=l39 sig_type=std_logic lab=q0}
C {lab_pin.sym} 880 60 0 0 {name=l40 sig_type=std_logic lab=q0}
C {lab_pin.sym} 920 -210 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -180 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 60 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 90 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 350 0 0 {name=l45 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1000 410 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l47 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1080 -180 0 0 {name=l48 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1080 60 0 0 {name=l49 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1120 -330 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -300 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -180 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 60 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 90 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -330 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -300 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -210 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -180 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l59 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1380 -180 0 0 {name=l60 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1380 180 0 0 {name=l61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 -330 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -180 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 60 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 180 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 210 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 60 0 0 {name=l68 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1560 -210 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -180 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 60 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 90 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 150 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 180 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 60 0 0 {name=l75 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1720 -210 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -180 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 60 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 210 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -210 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -180 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -150 0 1 {name=l83 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1880 30 0 1 {name=l84 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1880 60 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 90 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -180 0 0 {name=l87 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1980 60 0 0 {name=l88 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2020 -210 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -180 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 60 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 90 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 350 0 0 {name=l93 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2100 410 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -180 0 0 {name=l95 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2180 60 0 0 {name=l96 sig_type=std_logic lab=q1}
C {lab_pin.sym} 2220 -210 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -180 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 60 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 90 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 -210 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -180 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -150 0 1 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 2360 30 0 1 {name=l104 sig_type=std_logic lab=out}
C {lab_pin.sym} 2360 60 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 90 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 350 0 0 {name=l107 sig_type=std_logic lab=out}
C {lab_pin.sym} 2480 410 0 0 {name=l108 sig_type=std_logic lab=vss}
C {ipin.sym} -160 -560 0 0 {name=p109 lab=ck}
C {ipin.sym} -160 -530 0 0 {name=p110 lab=rst}
C {opin.sym} -160 -500 0 0 {name=p111 lab=out}
C {opin.sym} -160 -470 0 0 {name=p112 lab=q0}
C {opin.sym} -160 -440 0 0 {name=p113 lab=q1}
C {iopin.sym} -160 -410 0 0 {name=p114 lab=vdd}
C {iopin.sym} -160 -380 0 0 {name=p115 lab=vss}
C {lab_wire.sym} 700 -220 0 0 {name=w116 sig_type=std_logic lab=qb1}
C {lab_wire.sym} 570 0 0 0 {name=w117 sig_type=std_logic lab=y0}
C {lab_wire.sym} 520 -130 0 0 {name=w118 sig_type=std_logic lab=qb0}
C {lab_wire.sym} 1670 0 0 0 {name=w119 sig_type=std_logic lab=y1}
C {lab_wire.sym} 240 20 0 0 {name=w120 sig_type=std_logic lab=x0}
C {lab_wire.sym} 1200 -210 0 0 {name=w121 sig_type=std_logic lab=x1}
C {lab_wire.sym} 2310 -60 0 0 {name=w122 sig_type=std_logic lab=outb}
C {lab_wire.sym} 90 -260 0 0 {name=w123 sig_type=std_logic lab=a0}
C {lab_wire.sym} 390 140 0 0 {name=w124 sig_type=std_logic lab=s0}
C {lab_wire.sym} 1190 -260 0 0 {name=w125 sig_type=std_logic lab=a1}
C {lab_wire.sym} 1500 140 0 0 {name=w126 sig_type=std_logic lab=s1}
C {lab_wire.sym} 320 -240 0 0 {name=w127 sig_type=std_logic lab=w0}
C {lab_wire.sym} 620 120 0 0 {name=w128 sig_type=std_logic lab=t0}
C {lab_wire.sym} 1420 -240 0 0 {name=w129 sig_type=std_logic lab=w1}
C {lab_wire.sym} 1720 120 0 0 {name=w130 sig_type=std_logic lab=t1}
T {two-bit Johnson count, its state is a Gray code} -160 -360 0 0 0.25 0.25 {}
T {weak keepers hold the dynamic nodes while the clock is stopped} -160 -330 0 0 0.25 0.25 {}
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
T {MP4_0 1u, qb pull-up} 540 -140 0 0 0.2 0.2 {}
T {MN4_0 1u, clock of qb} 540 100 0 0 0.2 0.2 {}
T {MN5_0 1u} 540 220 0 0 0.2 0.2 {}
T {MI0p output inverter} 700 -140 0 0 0.2 0.2 {}
T {MKQ0p weak keeper of qb} 840 -140 0 0 0.2 0.2 {}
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
T {MP4_1 1u, qb pull-up} 1640 -140 0 0 0.2 0.2 {}
T {MN4_1 1u, clock of qb} 1640 100 0 0 0.2 0.2 {}
T {MN5_1 1u} 1640 220 0 0 0.2 0.2 {}
T {MI1p output inverter} 1800 -140 0 0 0.2 0.2 {}
T {MKQ1p weak keeper of qb} 1940 -140 0 0 0.2 0.2 {}
T {MB1p buffer} 2140 -140 0 0 0.2 0.2 {}
T {MB2p drives the logic} 2280 -140 0 0 0.2 0.2 {}
T {CW0 q0 route to logic} 1020 380 0 0 0.2 0.2 {}
T {CW1 q1 route to logic} 2120 380 0 0 0.2 0.2 {}
T {CWo out route} 2500 380 0 0 0.2 0.2 {}
T {MI0n half of MI0p} 700 100 0 0 0.2 0.2 {}
T {MKQ0n weak, holds qb low} 840 100 0 0 0.2 0.2 {}
T {MI1n half of MI1p} 1800 100 0 0 0.2 0.2 {}
T {MKQ1n weak, holds qb low} 1940 100 0 0 0.2 0.2 {}
T {MB1n half of MB1p} 2140 100 0 0 0.2 0.2 {}
T {MB2n half of MB2p} 2280 100 0 0 0.2 0.2 {}

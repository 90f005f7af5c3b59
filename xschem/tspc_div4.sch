v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
tspc_div4  TSPC divide-by-4 Johnson counter
========================================================} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=out}
C {devices/opin.sym} -300 -110 0 0 {name=p4 lab=q0}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=q1}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1_0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {stacked with the clock pmos, 2x nmos} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MP2_0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {first stage clock pmos} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN1_0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {first stage, discharges x only} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MP6_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l13 sig_type=std_logic lab=w0}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {blocks the precharge in reset} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MP3_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l17 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l19 sig_type=std_logic lab=w0}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {precharge of y, two-stack} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN7_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {holds y low in reset, so qb is high} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MN2_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 190 0 0 {name=l25 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 180 220 0 0 {name=l26 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 220 250 0 0 {name=l27 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 220 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {y falls fast to keep the qb dip short} 140 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=MN3_0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 190 0 0 {name=l29 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 440 220 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 480 250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {evaluate clock, same as above} 400 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=MP4_0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 250 0 0 {name=l33 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 700 220 0 0 {name=l34 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 740 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {output pull-up} 660 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 220 0 0 {name=MN4_0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l37 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 960 220 0 0 {name=l38 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l39 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l40 sig_type=std_logic lab=vss}
T {clock on top keeps qb off the y gate} 920 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=MN5_0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l41 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l42 sig_type=std_logic lab=y0}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l44 sig_type=std_logic lab=vss}
T {output pull-down} 1180 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MI0p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l45 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l46 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {small load on the held node} 1440 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=MI0n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 410 0 0 {name=l49 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 180 440 0 0 {name=l50 sig_type=std_logic lab=qb0}
C {devices/lab_pin.sym} 220 470 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 440 0 0 {name=l52 sig_type=std_logic lab=vss}
T {small load on the held node} 140 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MP1_1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 690 0 0 {name=l53 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 180 660 0 0 {name=l54 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 220 630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 660 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {stacked with the clock pmos, 2x nmos} 140 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 660 0 0 {name=MP2_1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 690 0 0 {name=l57 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 440 660 0 0 {name=l58 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 480 630 0 0 {name=l59 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 480 660 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {first stage clock pmos} 400 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 660 0 0 {name=MN1_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 630 0 0 {name=l61 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 700 660 0 0 {name=l62 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 740 690 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 660 0 0 {name=l64 sig_type=std_logic lab=vss}
T {first stage, discharges x only} 660 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 660 0 0 {name=MP6_1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l65 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 960 660 0 0 {name=l66 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {blocks the precharge in reset} 920 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 660 0 0 {name=MP3_1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l69 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l70 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l71 sig_type=std_logic lab=w1}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {precharge of y, two-stack} 1180 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=MN7_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l73 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l74 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l76 sig_type=std_logic lab=vss}
T {holds y low in reset, so qb is high} 1440 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=MN2_1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 850 0 0 {name=l77 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 180 880 0 0 {name=l78 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 220 910 0 0 {name=l79 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 880 0 0 {name=l80 sig_type=std_logic lab=vss}
T {y falls fast to keep the qb dip short} 140 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 880 0 0 {name=MN3_1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 850 0 0 {name=l81 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 440 880 0 0 {name=l82 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 480 910 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 880 0 0 {name=l84 sig_type=std_logic lab=vss}
T {evaluate clock, same as above} 400 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 880 0 0 {name=MP4_1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 910 0 0 {name=l85 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 700 880 0 0 {name=l86 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 740 850 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 880 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {output pull-up} 660 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 880 0 0 {name=MN4_1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l89 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 960 880 0 0 {name=l90 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l91 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l92 sig_type=std_logic lab=vss}
T {clock on top keeps qb off the y gate} 920 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 880 0 0 {name=MN5_1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l93 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l94 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l96 sig_type=std_logic lab=vss}
T {output pull-down} 1180 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 880 0 0 {name=MI1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l97 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l98 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {small load on the held node} 1440 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MI1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l101 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l102 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {small load on the held node} 140 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1320 0 0 {name=MB1p
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l105 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l106 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {buffer} 140 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1320 0 0 {name=MB1n
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 1290 0 0 {name=l109 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 440 1320 0 0 {name=l110 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 480 1350 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l112 sig_type=std_logic lab=vss}
T {buffer} 400 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1320 0 0 {name=MB2p
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1350 0 0 {name=l113 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l114 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 740 1290 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 1320 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {drives the logic clock tree} 660 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1320 0 0 {name=MB2n
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1290 0 0 {name=l117 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 960 1320 0 0 {name=l118 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1000 1350 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 1320 0 0 {name=l120 sig_type=std_logic lab=vss}
T {drives the logic clock tree} 920 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 1320 0 0 {name=CW0
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 1290 0 0 {name=l121 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1240 1350 0 0 {name=l122 sig_type=std_logic lab=vss}
T {route to the logic} 1180 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1320 0 0 {name=CW1
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 1290 0 0 {name=l123 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l124 sig_type=std_logic lab=vss}
T {route to the logic} 1440 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1540 0 0 {name=CWo
model=cparasitic
C=10f
spiceprefix=X
}
C {devices/lab_pin.sym} 200 1510 0 0 {name=l125 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l126 sig_type=std_logic lab=vss}
T {route to the logic} 140 1585 0 0 0.2 0.2 {}

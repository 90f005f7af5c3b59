v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
cml2cmos  CML to 1.2 V CMOS clock converter
========================================================} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCp
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=gp}
T {54 fF, 10x the inverter gate, corner below 0.3 GHz} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RFp
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l3 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 460 30 0 0 {name=l4 sig_type=std_logic lab=ap}
T {21 kohm self-bias, light load on the swing} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M1pp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 30 0 0 {name=l5 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {self-biased gain stage} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M1pn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 960 0 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {self-biased gain stage} 920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=M2pp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l13 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {second gain stage} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M2pn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l17 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {second gain stage} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M3pp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 250 0 0 {name=l21 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 180 220 0 0 {name=l22 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 220 190 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {sharpening} 140 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=M3pn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 190 0 0 {name=l25 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 440 220 0 0 {name=l26 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 480 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {sharpening} 400 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=M4pp
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 250 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 220 0 0 {name=l30 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 740 190 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {drives three TSPC clock inputs} 660 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 220 0 0 {name=M4pn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 960 220 0 0 {name=l34 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {drives three TSPC clock inputs} 920 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 220 0 0 {name=CWp
model=cparasitic
C=5f
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l37 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l38 sig_type=std_logic lab=vss}
T {route from cml_div2} 1180 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 440 0 0 {name=CCn
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 410 0 0 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 200 470 0 0 {name=l40 sig_type=std_logic lab=gn}
T {54 fF, 10x the inverter gate, corner below 0.3 GHz} 140 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 440 0 0 {name=RFn
w=0.5u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 460 410 0 0 {name=l41 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 460 470 0 0 {name=l42 sig_type=std_logic lab=an}
T {21 kohm self-bias, light load on the swing} 400 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 440 0 0 {name=M1np
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 470 0 0 {name=l43 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 700 440 0 0 {name=l44 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 740 410 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 440 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {self-biased gain stage} 660 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 440 0 0 {name=M1nn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l47 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 960 440 0 0 {name=l48 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l50 sig_type=std_logic lab=vss}
T {self-biased gain stage} 920 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 440 0 0 {name=M2np
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l51 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l52 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {second gain stage} 1180 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=M2nn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l55 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l56 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l58 sig_type=std_logic lab=vss}
T {second gain stage} 1440 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=M3np
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 690 0 0 {name=l59 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 180 660 0 0 {name=l60 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 220 630 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 660 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {sharpening} 140 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=M3nn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 630 0 0 {name=l63 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 440 660 0 0 {name=l64 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 480 690 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 660 0 0 {name=l66 sig_type=std_logic lab=vss}
T {sharpening} 400 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 660 0 0 {name=M4np
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 690 0 0 {name=l67 sig_type=std_logic lab=outd}
C {devices/lab_pin.sym} 700 660 0 0 {name=l68 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 740 630 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 660 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {drives three TSPC clock inputs} 660 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 660 0 0 {name=M4nn
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l71 sig_type=std_logic lab=outd}
C {devices/lab_pin.sym} 960 660 0 0 {name=l72 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l74 sig_type=std_logic lab=vss}
T {drives three TSPC clock inputs} 920 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 660 0 0 {name=CWn
model=cparasitic
C=5f
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l75 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1240 690 0 0 {name=l76 sig_type=std_logic lab=vss}
T {route from cml_div2} 1180 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=MXpp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 910 0 0 {name=l77 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 180 880 0 0 {name=l78 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 220 850 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 880 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {weak cross-coupling keeps b and bn complementary} 140 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 880 0 0 {name=MXpn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 850 0 0 {name=l81 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 440 880 0 0 {name=l82 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 480 910 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 880 0 0 {name=l84 sig_type=std_logic lab=vss}
T {weak cross-coupling keeps b and bn complementary} 400 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 880 0 0 {name=MXnp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 910 0 0 {name=l85 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 700 880 0 0 {name=l86 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 740 850 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 880 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {weak cross-coupling keeps b and bn complementary} 660 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 880 0 0 {name=MXnn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l89 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 960 880 0 0 {name=l90 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l92 sig_type=std_logic lab=vss}
T {weak cross-coupling keeps b and bn complementary} 920 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 880 0 0 {name=CWo
model=cparasitic
C=5f
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 850 0 0 {name=l93 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 910 0 0 {name=l94 sig_type=std_logic lab=vss}
T {route to tspc_div6} 1180 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 880 0 0 {name=CWd
model=cparasitic
C=5f
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 850 0 0 {name=l95 sig_type=std_logic lab=outd}
C {devices/lab_pin.sym} 1500 910 0 0 {name=l96 sig_type=std_logic lab=vss}
T {matches the out route} 1440 925 0 0 0.2 0.2 {}

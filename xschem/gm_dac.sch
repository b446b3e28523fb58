v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
gm_dac  switched inverter transconductor of the noise-cancelling path
============================================================} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VX}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=OUT}
C {ipin.sym} -700 -340 0 0 {name=p3 lab=B0}
C {ipin.sym} -700 -310 0 0 {name=p4 lab=B1}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=B2}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=B3}
C {ipin.sym} -700 -220 0 0 {name=p7 lab=B4}
C {ipin.sym} -700 -190 0 0 {name=p8 lab=B5}
C {ipin.sym} -700 -160 0 0 {name=p9 lab=BB0}
C {ipin.sym} -700 -130 0 0 {name=p10 lab=BB1}
C {ipin.sym} -700 -100 0 0 {name=p11 lab=BB2}
C {ipin.sym} -700 -70 0 0 {name=p12 lab=BB3}
C {ipin.sym} -700 -40 0 0 {name=p13 lab=BB4}
C {ipin.sym} -700 -10 0 0 {name=p14 lab=BB5}
C {ipin.sym} -700 20 0 0 {name=p15 lab=T0}
C {ipin.sym} -700 50 0 0 {name=p16 lab=T1}
C {ipin.sym} -700 80 0 0 {name=p17 lab=T2}
C {ipin.sym} -700 110 0 0 {name=p18 lab=RST}
C {ipin.sym} -700 140 0 0 {name=p19 lab=EN}
C {iopin.sym} -700 170 0 0 {name=p20 lab=VDD}
C {iopin.sym} -700 200 0 0 {name=p21 lab=VSS}
T {The nmos gates take their bias from the reference diode through RISO, and reset makes the pmos carry that current. The trim sets the reference current, so it scales every bit alike and power follows Gm. Trim 1 and 0 short string segments and trim 2 removes a reference diode segment, so the steps are binary-weighted and only near-geometric.} 0 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CINP
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l22 sig_type=std_logic lab=VX}
C {lab_pin.sym} 0 30 0 0 {name=l23 sig_type=std_logic lab=G}
T {input capacitor, pmos gates, 9.6 pF} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CINN
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l24 sig_type=std_logic lab=VX}
C {lab_pin.sym} 400 30 0 0 {name=l25 sig_type=std_logic lab=GN}
T {input capacitor, nmos gates, 3 pF} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CC
model=cap_cmim
w=141.4u
l=141.4u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l26 sig_type=std_logic lab=D}
C {lab_pin.sym} 800 30 0 0 {name=l27 sig_type=std_logic lab=OUT}
T {coupling capacitor, 30 pF, 13 ohm at 403.5 MHz} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MRN
l=0.3u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l28 sig_type=std_logic lab=D}
C {lab_pin.sym} 1220 30 0 0 {name=l29 sig_type=std_logic lab=G}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1220 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {reset switch, 0.3 um channel for a lower threshold at mid-supply} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MRP
l=0.3u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l32 sig_type=std_logic lab=G}
C {lab_pin.sym} 1620 30 0 0 {name=l33 sig_type=std_logic lab=D}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 1620 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {reset switch, pmos half} 1690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPIR
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l37 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -20 200 0 0 {name=l38 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 200 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {RST input inverter} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNIR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l40 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 420 230 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {RST input inverter} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPIE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 230 0 0 {name=l45 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 200 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 200 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {EN input inverter} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNIE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l48 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 230 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 200 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {EN input inverter} 1290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPIT0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l53 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1580 200 0 0 {name=l54 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1620 200 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {T0 input inverter} 1690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNIT0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 0 {name=l56 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 2020 230 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l58 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2020 200 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {T0 input inverter} 2090 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPIT1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l61 sig_type=std_logic lab=T1B}
C {lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=T1}
C {lab_pin.sym} 20 400 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {T1 input inverter} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNIT1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l64 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 420 430 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l66 sig_type=std_logic lab=T1}
C {lab_pin.sym} 420 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {T1 input inverter} 490 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPIT2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l69 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 780 400 0 0 {name=l70 sig_type=std_logic lab=T2}
C {lab_pin.sym} 820 400 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {T2 input inverter} 890 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNIT2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l72 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1220 430 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l74 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1220 400 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {T2 input inverter} 1290 360 0 0 0.2 0.2 {}
T {The reset drivers run from VDDL. Its 4 um header and 1 um pull-down are the only single-off path in power-down, and the 5 pF capacitor supplies the reset edges.} 0 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPHL
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l77 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 600 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 600 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {logic supply header, 4 um} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNPL
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l80 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 420 630 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l82 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 600 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {logic supply pull-down in power-down} 490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CVDDL
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l84 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 800 630 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {logic supply reservoir, 5 pF} 890 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPRE
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l86 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1220 630 0 0 {name=l87 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1180 600 0 0 {name=l88 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1220 600 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {reset driver, 0.4 pF of nmos reset switches} 1290 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNRE
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 0 {name=l90 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1620 630 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 600 0 0 {name=l92 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1620 600 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {reset driver} 1690 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPREB
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 0 {name=l94 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 1980 600 0 0 {name=l96 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 2020 600 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {reset driver, 0.5 pF of pmos reset switches} 2090 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNREB
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l98 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l100 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 20 800 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {reset driver} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPREN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l103 sig_type=std_logic lab=RT2}
C {lab_pin.sym} -20 1000 0 0 {name=l104 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 1000 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {reference enable, off in power-down} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RRA
w=0.5u
l=13.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 970 0 0 {name=l106 sig_type=std_logic lab=RT2}
C {lab_pin.sym} 400 1030 0 0 {name=l107 sig_type=std_logic lab=RT1}
T {trim segment 0, 7.2 kohm} 490 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RRB
w=0.5u
l=26.89u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 970 0 0 {name=l108 sig_type=std_logic lab=RT1}
C {lab_pin.sym} 800 1030 0 0 {name=l109 sig_type=std_logic lab=RT0}
T {trim segment 1, 13.8 kohm} 890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RR0
w=0.5u
l=23.35u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 970 0 0 {name=l110 sig_type=std_logic lab=RT0}
C {lab_pin.sym} 1200 1030 0 0 {name=l111 sig_type=std_logic lab=VREF}
T {reference base resistor, 12 kohm} 1290 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPTS0
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 970 0 0 {name=l112 sig_type=std_logic lab=RT2}
C {lab_pin.sym} 1620 1030 0 0 {name=l113 sig_type=std_logic lab=RT1}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1620 1000 0 0 {name=l115 sig_type=std_logic lab=RT2}
T {trim switch 0, body on source} 1690 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPTS1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 970 0 0 {name=l116 sig_type=std_logic lab=RT1}
C {lab_pin.sym} 2020 1030 0 0 {name=l117 sig_type=std_logic lab=RT0}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2020 1000 0 0 {name=l119 sig_type=std_logic lab=RT1}
T {trim switch 1, body on source} 2090 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNREF
l=0.13u
w=6.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l120 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 1230 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l122 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 1200 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {reference diode, 1/38 of the cell nmos} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNREF2
l=0.13u
w=20.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1170 0 0 {name=l124 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 420 1230 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l126 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 1200 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {reference diode segment, off for trim 2} 490 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNTS2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1170 0 0 {name=l128 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 820 1230 0 0 {name=l129 sig_type=std_logic lab=RS2}
C {lab_pin.sym} 780 1200 0 0 {name=l130 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 820 1200 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {trim switch 2} 890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RISO
w=0.5u
l=3.67u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1170 0 0 {name=l132 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1200 1230 0 0 {name=l133 sig_type=std_logic lab=GN}
T {nmos gate bias, 2 kohm} 1290 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l134 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1430 0 0 {name=l135 sig_type=std_logic lab=SN0}
C {lab_pin.sym} -20 1400 0 0 {name=l136 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 1400 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {bit 0 cell nmos, 1 units of 4 um} 90 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MP0
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 0 {name=l138 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 420 1430 0 0 {name=l139 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 1400 0 0 {name=l140 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 1400 0 0 {name=l141 sig_type=std_logic lab=VDD}
T {bit 0 cell pmos, 1.5 times the nmos} 490 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNB0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1370 0 0 {name=l142 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 820 1430 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1400 0 0 {name=l144 sig_type=std_logic lab=B0}
C {lab_pin.sym} 820 1400 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {bit 0 source switch, as wide as the cell} 890 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNR0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1370 0 0 {name=l146 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 1220 1430 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1400 0 0 {name=l148 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1220 1400 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {bit 0 reset source switch, equal to the bit switch} 1290 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPB0
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1370 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1430 0 0 {name=l151 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 1580 1400 0 0 {name=l152 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 1620 1400 0 0 {name=l153 sig_type=std_logic lab=VDD}
T {bit 0 source switch, as wide as the cell} 1690 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPR0
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1370 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1430 0 0 {name=l155 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 1980 1400 0 0 {name=l156 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 2020 1400 0 0 {name=l157 sig_type=std_logic lab=VDD}
T {bit 0 reset source switch, equal to the bit switch} 2090 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 0 {name=l158 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1630 0 0 {name=l159 sig_type=std_logic lab=SN1}
C {lab_pin.sym} -20 1600 0 0 {name=l160 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 1600 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {bit 1 cell nmos, 2 units of 4 um} 90 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MP1
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1570 0 0 {name=l162 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 420 1630 0 0 {name=l163 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 1600 0 0 {name=l164 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 1600 0 0 {name=l165 sig_type=std_logic lab=VDD}
T {bit 1 cell pmos, 1.5 times the nmos} 490 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MNB1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1570 0 0 {name=l166 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 820 1630 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1600 0 0 {name=l168 sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 1600 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {bit 1 source switch, as wide as the cell} 890 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNR1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1570 0 0 {name=l170 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 1220 1630 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1600 0 0 {name=l172 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1220 1600 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {bit 1 reset source switch, equal to the bit switch} 1290 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPB1
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1570 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1630 0 0 {name=l175 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1580 1600 0 0 {name=l176 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 1620 1600 0 0 {name=l177 sig_type=std_logic lab=VDD}
T {bit 1 source switch, as wide as the cell} 1690 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MPR1
l=0.13u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1570 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1630 0 0 {name=l179 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1980 1600 0 0 {name=l180 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 2020 1600 0 0 {name=l181 sig_type=std_logic lab=VDD}
T {bit 1 reset source switch, equal to the bit switch} 2090 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN2
l=0.13u
w=16u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 0 {name=l182 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 1830 0 0 {name=l183 sig_type=std_logic lab=SN2}
C {lab_pin.sym} -20 1800 0 0 {name=l184 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 1800 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {bit 2 cell nmos, 4 units of 4 um} 90 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MP2
l=0.13u
w=24u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1770 0 0 {name=l186 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 420 1830 0 0 {name=l187 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 1800 0 0 {name=l188 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 1800 0 0 {name=l189 sig_type=std_logic lab=VDD}
T {bit 2 cell pmos, 1.5 times the nmos} 490 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNB2
l=0.13u
w=16u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1770 0 0 {name=l190 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 820 1830 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1800 0 0 {name=l192 sig_type=std_logic lab=B2}
C {lab_pin.sym} 820 1800 0 0 {name=l193 sig_type=std_logic lab=VSS}
T {bit 2 source switch, as wide as the cell} 890 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNR2
l=0.13u
w=16u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 0 {name=l194 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 1220 1830 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l196 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1220 1800 0 0 {name=l197 sig_type=std_logic lab=VSS}
T {bit 2 reset source switch, equal to the bit switch} 1290 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPB2
l=0.13u
w=24u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1770 0 0 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1830 0 0 {name=l199 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1580 1800 0 0 {name=l200 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1620 1800 0 0 {name=l201 sig_type=std_logic lab=VDD}
T {bit 2 source switch, as wide as the cell} 1690 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MPR2
l=0.13u
w=24u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1770 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1830 0 0 {name=l203 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1980 1800 0 0 {name=l204 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 2020 1800 0 0 {name=l205 sig_type=std_logic lab=VDD}
T {bit 2 reset source switch, equal to the bit switch} 2090 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN3
l=0.13u
w=32u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1970 0 0 {name=l206 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 2030 0 0 {name=l207 sig_type=std_logic lab=SN3}
C {lab_pin.sym} -20 2000 0 0 {name=l208 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 2000 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {bit 3 cell nmos, 8 units of 4 um} 90 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MP3
l=0.13u
w=48u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1970 0 0 {name=l210 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 420 2030 0 0 {name=l211 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 2000 0 0 {name=l212 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 2000 0 0 {name=l213 sig_type=std_logic lab=VDD}
T {bit 3 cell pmos, 1.5 times the nmos} 490 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MNB3
l=0.13u
w=32u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1970 0 0 {name=l214 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 820 2030 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2000 0 0 {name=l216 sig_type=std_logic lab=B3}
C {lab_pin.sym} 820 2000 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {bit 3 source switch, as wide as the cell} 890 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNR3
l=0.13u
w=32u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1970 0 0 {name=l218 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 1220 2030 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2000 0 0 {name=l220 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1220 2000 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {bit 3 reset source switch, equal to the bit switch} 1290 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MPB3
l=0.13u
w=48u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1970 0 0 {name=l222 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2030 0 0 {name=l223 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 1580 2000 0 0 {name=l224 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 1620 2000 0 0 {name=l225 sig_type=std_logic lab=VDD}
T {bit 3 source switch, as wide as the cell} 1690 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MPR3
l=0.13u
w=48u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1970 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2030 0 0 {name=l227 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 1980 2000 0 0 {name=l228 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 2020 2000 0 0 {name=l229 sig_type=std_logic lab=VDD}
T {bit 3 reset source switch, equal to the bit switch} 2090 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN4
l=0.13u
w=64u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 0 {name=l230 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 2230 0 0 {name=l231 sig_type=std_logic lab=SN4}
C {lab_pin.sym} -20 2200 0 0 {name=l232 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 2200 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {bit 4 cell nmos, 16 units of 4 um} 90 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=MP4
l=0.13u
w=96u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2170 0 0 {name=l234 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 420 2230 0 0 {name=l235 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 2200 0 0 {name=l236 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 2200 0 0 {name=l237 sig_type=std_logic lab=VDD}
T {bit 4 cell pmos, 1.5 times the nmos} 490 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=MNB4
l=0.13u
w=64u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2170 0 0 {name=l238 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 820 2230 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2200 0 0 {name=l240 sig_type=std_logic lab=B4}
C {lab_pin.sym} 820 2200 0 0 {name=l241 sig_type=std_logic lab=VSS}
T {bit 4 source switch, as wide as the cell} 890 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MNR4
l=0.13u
w=64u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2170 0 0 {name=l242 sig_type=std_logic lab=SN4}
C {lab_pin.sym} 1220 2230 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2200 0 0 {name=l244 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1220 2200 0 0 {name=l245 sig_type=std_logic lab=VSS}
T {bit 4 reset source switch, equal to the bit switch} 1290 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MPB4
l=0.13u
w=96u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2170 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2230 0 0 {name=l247 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 1580 2200 0 0 {name=l248 sig_type=std_logic lab=BB4}
C {lab_pin.sym} 1620 2200 0 0 {name=l249 sig_type=std_logic lab=VDD}
T {bit 4 source switch, as wide as the cell} 1690 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2200 0 0 {name=MPR4
l=0.13u
w=96u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2170 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2230 0 0 {name=l251 sig_type=std_logic lab=SP4}
C {lab_pin.sym} 1980 2200 0 0 {name=l252 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 2020 2200 0 0 {name=l253 sig_type=std_logic lab=VDD}
T {bit 4 reset source switch, equal to the bit switch} 2090 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN5
l=0.13u
w=128u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2370 0 0 {name=l254 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 2430 0 0 {name=l255 sig_type=std_logic lab=SN5}
C {lab_pin.sym} -20 2400 0 0 {name=l256 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 2400 0 0 {name=l257 sig_type=std_logic lab=VSS}
T {bit 5 cell nmos, 32 units of 4 um} 90 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MP5
l=0.13u
w=192u
ng=38
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2370 0 0 {name=l258 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 420 2430 0 0 {name=l259 sig_type=std_logic lab=D}
C {lab_pin.sym} 380 2400 0 0 {name=l260 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 2400 0 0 {name=l261 sig_type=std_logic lab=VDD}
T {bit 5 cell pmos, 1.5 times the nmos} 490 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MNB5
l=0.13u
w=128u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 2370 0 0 {name=l262 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 820 2430 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2400 0 0 {name=l264 sig_type=std_logic lab=B5}
C {lab_pin.sym} 820 2400 0 0 {name=l265 sig_type=std_logic lab=VSS}
T {bit 5 source switch, as wide as the cell} 890 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNR5
l=0.13u
w=128u
ng=26
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2370 0 0 {name=l266 sig_type=std_logic lab=SN5}
C {lab_pin.sym} 1220 2430 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2400 0 0 {name=l268 sig_type=std_logic lab=RSTE}
C {lab_pin.sym} 1220 2400 0 0 {name=l269 sig_type=std_logic lab=VSS}
T {bit 5 reset source switch, equal to the bit switch} 1290 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MPB5
l=0.13u
w=192u
ng=38
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2370 0 0 {name=l270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2430 0 0 {name=l271 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 1580 2400 0 0 {name=l272 sig_type=std_logic lab=BB5}
C {lab_pin.sym} 1620 2400 0 0 {name=l273 sig_type=std_logic lab=VDD}
T {bit 5 source switch, as wide as the cell} 1690 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MPR5
l=0.13u
w=192u
ng=38
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2370 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 2430 0 0 {name=l275 sig_type=std_logic lab=SP5}
C {lab_pin.sym} 1980 2400 0 0 {name=l276 sig_type=std_logic lab=RSTEB}
C {lab_pin.sym} 2020 2400 0 0 {name=l277 sig_type=std_logic lab=VDD}
T {bit 5 reset source switch, equal to the bit switch} 2090 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CWVX
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l278 sig_type=std_logic lab=VX}
C {lab_pin.sym} 0 2630 0 0 {name=l279 sig_type=std_logic lab=VSS}
T {estimated wire, antenna line, 10 fF} 90 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2600 0 0 {name=CWOUT
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 2570 0 0 {name=l280 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 2630 0 0 {name=l281 sig_type=std_logic lab=VSS}
T {estimated wire, line to the NC mixer, 19 fF} 490 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2600 0 0 {name=CWB0
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l282 sig_type=std_logic lab=B0}
C {lab_pin.sym} 800 2630 0 0 {name=l283 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 890 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=CWBB0
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l284 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 1200 2630 0 0 {name=l285 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 1290 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2600 0 0 {name=CWB1
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 2570 0 0 {name=l286 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1600 2630 0 0 {name=l287 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 1690 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2600 0 0 {name=CWBB1
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 2570 0 0 {name=l288 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 2000 2630 0 0 {name=l289 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 2090 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CWB2
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l290 sig_type=std_logic lab=B2}
C {lab_pin.sym} 0 2830 0 0 {name=l291 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 90 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2800 0 0 {name=CWBB2
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 2770 0 0 {name=l292 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 400 2830 0 0 {name=l293 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 490 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2800 0 0 {name=CWB3
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l294 sig_type=std_logic lab=B3}
C {lab_pin.sym} 800 2830 0 0 {name=l295 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 890 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=CWBB3
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l296 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 1200 2830 0 0 {name=l297 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 1290 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2800 0 0 {name=CWB4
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 2770 0 0 {name=l298 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1600 2830 0 0 {name=l299 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 1690 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2800 0 0 {name=CWBB4
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 2770 0 0 {name=l300 sig_type=std_logic lab=BB4}
C {lab_pin.sym} 2000 2830 0 0 {name=l301 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 2090 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CWB5
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l302 sig_type=std_logic lab=B5}
C {lab_pin.sym} 0 3030 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 90 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3000 0 0 {name=CWBB5
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 2970 0 0 {name=l304 sig_type=std_logic lab=BB5}
C {lab_pin.sym} 400 3030 0 0 {name=l305 sig_type=std_logic lab=VSS}
T {estimated wire, code line, 10 fF} 490 2960 0 0 0.2 0.2 {}

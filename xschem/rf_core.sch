v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rf_core  R DAC pair and double-balanced signal mixer
============================================================} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=RIN_P}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=RIN_N}
C {ipin.sym} -700 -340 0 0 {name=p3 lab=RB0}
C {ipin.sym} -700 -310 0 0 {name=p4 lab=RB1}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=RB2}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=RB3}
C {ipin.sym} -700 -220 0 0 {name=p7 lab=RB4}
C {ipin.sym} -700 -190 0 0 {name=p8 lab=RB5}
C {ipin.sym} -700 -160 0 0 {name=p9 lab=LOA0}
C {ipin.sym} -700 -130 0 0 {name=p10 lab=LOA1}
C {ipin.sym} -700 -100 0 0 {name=p11 lab=LOA2}
C {ipin.sym} -700 -70 0 0 {name=p12 lab=LOA3}
C {ipin.sym} -700 -40 0 0 {name=p13 lab=LOB0}
C {ipin.sym} -700 -10 0 0 {name=p14 lab=LOB1}
C {ipin.sym} -700 20 0 0 {name=p15 lab=LOB2}
C {ipin.sym} -700 50 0 0 {name=p16 lab=LOB3}
C {iopin.sym} -700 80 0 0 {name=p17 lab=VG_IP_A}
C {iopin.sym} -700 110 0 0 {name=p18 lab=VG_QP_A}
C {iopin.sym} -700 140 0 0 {name=p19 lab=VG_IN_A}
C {iopin.sym} -700 170 0 0 {name=p20 lab=VG_QN_A}
C {iopin.sym} -700 200 0 0 {name=p21 lab=VG_IP_B}
C {iopin.sym} -700 230 0 0 {name=p22 lab=VG_QP_B}
C {iopin.sym} -700 260 0 0 {name=p23 lab=VG_IN_B}
C {iopin.sym} -700 290 0 0 {name=p24 lab=VG_QN_B}
C {iopin.sym} -700 320 0 0 {name=p25 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP0
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l26 sig_type=std_logic lab=RIN_P}
C {lab_pin.sym} 0 30 0 0 {name=l27 sig_type=std_logic lab=DP0}
T {bit 0 resistor, 1 separate unit of 390 ohm at tt} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MRP0
l=0.13u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l28 sig_type=std_logic lab=DP0}
C {lab_pin.sym} 420 30 0 0 {name=l29 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=RB0}
C {lab_pin.sym} 420 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {bit 0 switch, 1 x 7 um fingers, 94.0 ohm at tt (19 % of branch)} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RP1[1:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 0 0 {name=l32 sig_type=std_logic lab=RIN_P}
C {lab_pin.sym} 800 30 0 0 {name=l33 sig_type=std_logic lab=DP1}
T {bit 1 resistor, 2 separate units of 390 ohm at tt} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MRP1
l=0.13u
w=14u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l34 sig_type=std_logic lab=DP1}
C {lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 1180 0 0 0 {name=l36 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 1220 0 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {bit 1 switch, 2 x 7 um fingers, 47.0 ohm at tt (19 % of branch)} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RP2[3:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -30 0 0 {name=l38 sig_type=std_logic lab=RIN_P}
C {lab_pin.sym} 1600 30 0 0 {name=l39 sig_type=std_logic lab=DP2}
T {bit 2 resistor, 4 separate units of 390 ohm at tt} 1690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MRP2
l=0.13u
w=28u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l40 sig_type=std_logic lab=DP2}
C {lab_pin.sym} 2020 30 0 0 {name=l41 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 2020 0 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {bit 2 switch, 4 x 7 um fingers, 23.5 ohm at tt (19 % of branch)} 2090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RP3[7:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l44 sig_type=std_logic lab=RIN_P}
C {lab_pin.sym} 0 230 0 0 {name=l45 sig_type=std_logic lab=DP3}
T {bit 3 resistor, 8 separate units of 390 ohm at tt} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MRP3
l=0.13u
w=56u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l46 sig_type=std_logic lab=DP3}
C {lab_pin.sym} 420 230 0 0 {name=l47 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 380 200 0 0 {name=l48 sig_type=std_logic lab=RB3}
C {lab_pin.sym} 420 200 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {bit 3 switch, 8 x 7 um fingers, 11.8 ohm at tt (19 % of branch)} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RP4[15:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 170 0 0 {name=l50 sig_type=std_logic lab=RIN_P}
C {lab_pin.sym} 800 230 0 0 {name=l51 sig_type=std_logic lab=DP4}
T {bit 4 resistor, 16 separate units of 390 ohm at tt} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MRP4
l=0.13u
w=112u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l52 sig_type=std_logic lab=DP4}
C {lab_pin.sym} 1220 230 0 0 {name=l53 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=RB4}
C {lab_pin.sym} 1220 200 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {bit 4 switch, 16 x 7 um fingers, 5.9 ohm at tt (19 % of branch)} 1290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RP5[31:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 170 0 0 {name=l56 sig_type=std_logic lab=RIN_P}
C {lab_pin.sym} 1600 230 0 0 {name=l57 sig_type=std_logic lab=DP5}
T {bit 5 resistor, 32 separate units of 390 ohm at tt} 1690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MRP5
l=0.13u
w=224u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 0 {name=l58 sig_type=std_logic lab=DP5}
C {lab_pin.sym} 2020 230 0 0 {name=l59 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 1980 200 0 0 {name=l60 sig_type=std_logic lab=RB5}
C {lab_pin.sym} 2020 200 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {bit 5 switch, 32 x 7 um fingers, 2.9 ohm at tt (19 % of branch)} 2090 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RN0
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 370 0 0 {name=l62 sig_type=std_logic lab=RIN_N}
C {lab_pin.sym} 0 430 0 0 {name=l63 sig_type=std_logic lab=DN0}
T {bit 0 resistor, 1 separate unit of 390 ohm at tt} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MRN0
l=0.13u
w=7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l64 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 420 430 0 0 {name=l65 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 380 400 0 0 {name=l66 sig_type=std_logic lab=RB0}
C {lab_pin.sym} 420 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {bit 0 switch, 1 x 7 um fingers, 94.0 ohm at tt (19 % of branch)} 490 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RN1[1:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 370 0 0 {name=l68 sig_type=std_logic lab=RIN_N}
C {lab_pin.sym} 800 430 0 0 {name=l69 sig_type=std_logic lab=DN1}
T {bit 1 resistor, 2 separate units of 390 ohm at tt} 890 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MRN1
l=0.13u
w=14u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l70 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1220 430 0 0 {name=l71 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 1180 400 0 0 {name=l72 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 1220 400 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {bit 1 switch, 2 x 7 um fingers, 47.0 ohm at tt (19 % of branch)} 1290 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RN2[3:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 370 0 0 {name=l74 sig_type=std_logic lab=RIN_N}
C {lab_pin.sym} 1600 430 0 0 {name=l75 sig_type=std_logic lab=DN2}
T {bit 2 resistor, 4 separate units of 390 ohm at tt} 1690 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MRN2
l=0.13u
w=28u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 0 {name=l76 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 2020 430 0 0 {name=l77 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 1980 400 0 0 {name=l78 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 2020 400 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {bit 2 switch, 4 x 7 um fingers, 23.5 ohm at tt (19 % of branch)} 2090 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RN3[7:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 570 0 0 {name=l80 sig_type=std_logic lab=RIN_N}
C {lab_pin.sym} 0 630 0 0 {name=l81 sig_type=std_logic lab=DN3}
T {bit 3 resistor, 8 separate units of 390 ohm at tt} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MRN3
l=0.13u
w=56u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l82 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 420 630 0 0 {name=l83 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 380 600 0 0 {name=l84 sig_type=std_logic lab=RB3}
C {lab_pin.sym} 420 600 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {bit 3 switch, 8 x 7 um fingers, 11.8 ohm at tt (19 % of branch)} 490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RN4[15:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 570 0 0 {name=l86 sig_type=std_logic lab=RIN_N}
C {lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=DN4}
T {bit 4 resistor, 16 separate units of 390 ohm at tt} 890 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MRN4
l=0.13u
w=112u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l88 sig_type=std_logic lab=DN4}
C {lab_pin.sym} 1220 630 0 0 {name=l89 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=RB4}
C {lab_pin.sym} 1220 600 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {bit 4 switch, 16 x 7 um fingers, 5.9 ohm at tt (19 % of branch)} 1290 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=RN5[31:0]
w=2.75u
l=3.85u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 570 0 0 {name=l92 sig_type=std_logic lab=RIN_N}
C {lab_pin.sym} 1600 630 0 0 {name=l93 sig_type=std_logic lab=DN5}
T {bit 5 resistor, 32 separate units of 390 ohm at tt} 1690 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MRN5
l=0.13u
w=224u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 0 {name=l94 sig_type=std_logic lab=DN5}
C {lab_pin.sym} 2020 630 0 0 {name=l95 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 1980 600 0 0 {name=l96 sig_type=std_logic lab=RB5}
C {lab_pin.sym} 2020 600 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {bit 5 switch, 32 x 7 um fingers, 2.9 ohm at tt (19 % of branch)} 2090 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MXPA0
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l98 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=VG_IP_A}
C {lab_pin.sym} -20 800 0 0 {name=l100 sig_type=std_logic lab=LOA0}
C {lab_pin.sym} 20 800 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MXPA1
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 770 0 0 {name=l102 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 420 830 0 0 {name=l103 sig_type=std_logic lab=VG_QP_A}
C {lab_pin.sym} 380 800 0 0 {name=l104 sig_type=std_logic lab=LOA1}
C {lab_pin.sym} 420 800 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MXPA2
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 770 0 0 {name=l106 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 820 830 0 0 {name=l107 sig_type=std_logic lab=VG_IN_A}
C {lab_pin.sym} 780 800 0 0 {name=l108 sig_type=std_logic lab=LOA2}
C {lab_pin.sym} 820 800 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 890 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MXPA3
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 0 {name=l110 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 1220 830 0 0 {name=l111 sig_type=std_logic lab=VG_QN_A}
C {lab_pin.sym} 1180 800 0 0 {name=l112 sig_type=std_logic lab=LOA3}
C {lab_pin.sym} 1220 800 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 1290 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MXNA0
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 770 0 0 {name=l114 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 1620 830 0 0 {name=l115 sig_type=std_logic lab=VG_IN_A}
C {lab_pin.sym} 1580 800 0 0 {name=l116 sig_type=std_logic lab=LOA0}
C {lab_pin.sym} 1620 800 0 0 {name=l117 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 1690 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MXNA1
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 770 0 0 {name=l118 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 2020 830 0 0 {name=l119 sig_type=std_logic lab=VG_QN_A}
C {lab_pin.sym} 1980 800 0 0 {name=l120 sig_type=std_logic lab=LOA1}
C {lab_pin.sym} 2020 800 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 2090 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MXNA2
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l122 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 20 1030 0 0 {name=l123 sig_type=std_logic lab=VG_IP_A}
C {lab_pin.sym} -20 1000 0 0 {name=l124 sig_type=std_logic lab=LOA2}
C {lab_pin.sym} 20 1000 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MXNA3
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 0 {name=l126 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 420 1030 0 0 {name=l127 sig_type=std_logic lab=VG_QP_A}
C {lab_pin.sym} 380 1000 0 0 {name=l128 sig_type=std_logic lab=LOA3}
C {lab_pin.sym} 420 1000 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 490 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MXPB0
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l130 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 20 1230 0 0 {name=l131 sig_type=std_logic lab=VG_IP_B}
C {lab_pin.sym} -20 1200 0 0 {name=l132 sig_type=std_logic lab=LOB0}
C {lab_pin.sym} 20 1200 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MXPB1
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1170 0 0 {name=l134 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 420 1230 0 0 {name=l135 sig_type=std_logic lab=VG_QP_B}
C {lab_pin.sym} 380 1200 0 0 {name=l136 sig_type=std_logic lab=LOB1}
C {lab_pin.sym} 420 1200 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 490 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MXPB2
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1170 0 0 {name=l138 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 820 1230 0 0 {name=l139 sig_type=std_logic lab=VG_IN_B}
C {lab_pin.sym} 780 1200 0 0 {name=l140 sig_type=std_logic lab=LOB2}
C {lab_pin.sym} 820 1200 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MXPB3
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 0 0 {name=l142 sig_type=std_logic lab=M_P}
C {lab_pin.sym} 1220 1230 0 0 {name=l143 sig_type=std_logic lab=VG_QN_B}
C {lab_pin.sym} 1180 1200 0 0 {name=l144 sig_type=std_logic lab=LOB3}
C {lab_pin.sym} 1220 1200 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 1290 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MXNB0
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1170 0 0 {name=l146 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 1620 1230 0 0 {name=l147 sig_type=std_logic lab=VG_IN_B}
C {lab_pin.sym} 1580 1200 0 0 {name=l148 sig_type=std_logic lab=LOB0}
C {lab_pin.sym} 1620 1200 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 1690 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MXNB1
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1170 0 0 {name=l150 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 2020 1230 0 0 {name=l151 sig_type=std_logic lab=VG_QN_B}
C {lab_pin.sym} 1980 1200 0 0 {name=l152 sig_type=std_logic lab=LOB1}
C {lab_pin.sym} 2020 1200 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 2090 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MXNB2
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l154 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 20 1430 0 0 {name=l155 sig_type=std_logic lab=VG_IP_B}
C {lab_pin.sym} -20 1400 0 0 {name=l156 sig_type=std_logic lab=LOB2}
C {lab_pin.sym} 20 1400 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 90 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MXNB3
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 0 {name=l158 sig_type=std_logic lab=M_N}
C {lab_pin.sym} 420 1430 0 0 {name=l159 sig_type=std_logic lab=VG_QP_B}
C {lab_pin.sym} 380 1400 0 0 {name=l160 sig_type=std_logic lab=LOB3}
C {lab_pin.sym} 420 1400 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {mixer switch, 12 x 10 um fingers, 5.0 ohm at tt} 490 1360 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
nc_mixer  double-balanced mixer of the noise-cancelling path
============================================================} -400 -600 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=N_P}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=N_N}
C {ipin.sym} -700 -340 0 0 {name=p3 lab=LOA0}
C {ipin.sym} -700 -310 0 0 {name=p4 lab=LOA1}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=LOA2}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=LOA3}
C {ipin.sym} -700 -220 0 0 {name=p7 lab=LOB0}
C {ipin.sym} -700 -190 0 0 {name=p8 lab=LOB1}
C {ipin.sym} -700 -160 0 0 {name=p9 lab=LOB2}
C {ipin.sym} -700 -130 0 0 {name=p10 lab=LOB3}
C {iopin.sym} -700 -100 0 0 {name=p11 lab=VG_IP_A}
C {iopin.sym} -700 -70 0 0 {name=p12 lab=VG_QP_A}
C {iopin.sym} -700 -40 0 0 {name=p13 lab=VG_IN_A}
C {iopin.sym} -700 -10 0 0 {name=p14 lab=VG_QN_A}
C {iopin.sym} -700 20 0 0 {name=p15 lab=VG_IP_B}
C {iopin.sym} -700 50 0 0 {name=p16 lab=VG_QP_B}
C {iopin.sym} -700 80 0 0 {name=p17 lab=VG_IN_B}
C {iopin.sym} -700 110 0 0 {name=p18 lab=VG_QN_B}
C {iopin.sym} -700 140 0 0 {name=p19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MXPA0
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l20 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 20 30 0 0 {name=l21 sig_type=std_logic lab=VG_IP_A}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=LOA0}
C {lab_pin.sym} 20 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MXPA1
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l24 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 420 30 0 0 {name=l25 sig_type=std_logic lab=VG_QP_A}
C {lab_pin.sym} 380 0 0 0 {name=l26 sig_type=std_logic lab=LOA1}
C {lab_pin.sym} 420 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MXPA2
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l28 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 820 30 0 0 {name=l29 sig_type=std_logic lab=VG_IN_A}
C {lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=LOA2}
C {lab_pin.sym} 820 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MXPA3
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l32 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 1220 30 0 0 {name=l33 sig_type=std_logic lab=VG_QN_A}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=LOA3}
C {lab_pin.sym} 1220 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MXNA0
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l36 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 1620 30 0 0 {name=l37 sig_type=std_logic lab=VG_IN_A}
C {lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=LOA0}
C {lab_pin.sym} 1620 0 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 1690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MXNA1
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l40 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 2020 30 0 0 {name=l41 sig_type=std_logic lab=VG_QN_A}
C {lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=LOA1}
C {lab_pin.sym} 2020 0 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 2090 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MXNA2
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l44 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 20 230 0 0 {name=l45 sig_type=std_logic lab=VG_IP_A}
C {lab_pin.sym} -20 200 0 0 {name=l46 sig_type=std_logic lab=LOA2}
C {lab_pin.sym} 20 200 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MXNA3
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l48 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 420 230 0 0 {name=l49 sig_type=std_logic lab=VG_QP_A}
C {lab_pin.sym} 380 200 0 0 {name=l50 sig_type=std_logic lab=LOA3}
C {lab_pin.sym} 420 200 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MXPB0
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l52 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 20 430 0 0 {name=l53 sig_type=std_logic lab=VG_IP_B}
C {lab_pin.sym} -20 400 0 0 {name=l54 sig_type=std_logic lab=LOB0}
C {lab_pin.sym} 20 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MXPB1
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l56 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 420 430 0 0 {name=l57 sig_type=std_logic lab=VG_QP_B}
C {lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=LOB1}
C {lab_pin.sym} 420 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 490 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MXPB2
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l60 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 820 430 0 0 {name=l61 sig_type=std_logic lab=VG_IN_B}
C {lab_pin.sym} 780 400 0 0 {name=l62 sig_type=std_logic lab=LOB2}
C {lab_pin.sym} 820 400 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 890 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MXPB3
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l64 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 1220 430 0 0 {name=l65 sig_type=std_logic lab=VG_QN_B}
C {lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=LOB3}
C {lab_pin.sym} 1220 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 1290 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MXNB0
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 0 {name=l68 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 1620 430 0 0 {name=l69 sig_type=std_logic lab=VG_IN_B}
C {lab_pin.sym} 1580 400 0 0 {name=l70 sig_type=std_logic lab=LOB0}
C {lab_pin.sym} 1620 400 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 1690 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MXNB1
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 0 {name=l72 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 2020 430 0 0 {name=l73 sig_type=std_logic lab=VG_QN_B}
C {lab_pin.sym} 1980 400 0 0 {name=l74 sig_type=std_logic lab=LOB1}
C {lab_pin.sym} 2020 400 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 2090 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MXNB2
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l76 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 20 630 0 0 {name=l77 sig_type=std_logic lab=VG_IP_B}
C {lab_pin.sym} -20 600 0 0 {name=l78 sig_type=std_logic lab=LOB2}
C {lab_pin.sym} 20 600 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MXNB3
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l80 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 420 630 0 0 {name=l81 sig_type=std_logic lab=VG_QP_B}
C {lab_pin.sym} 380 600 0 0 {name=l82 sig_type=std_logic lab=LOB3}
C {lab_pin.sym} 420 600 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {NC mixer switch, 10 ohm at tt, half of the 20 ohm limit for the Gm DAC delivered fraction} 490 560 0 0 0.2 0.2 {}
T {Estimated wire loads below stand in for routing until a layout exists.} 0 860 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CWNP
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l84 sig_type=std_logic lab=N_P}
C {lab_pin.sym} 0 830 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {estimated wire, mixer input N_P, 19 fF} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CWNN
model=cap_cmim
w=3.5u
l=3.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l86 sig_type=std_logic lab=N_N}
C {lab_pin.sym} 400 830 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {estimated wire, mixer input N_N, 19 fF} 490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CWLA0
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l88 sig_type=std_logic lab=LOA0}
C {lab_pin.sym} 800 830 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {estimated wire, LO line, 10 fF} 890 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CWLA1
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l90 sig_type=std_logic lab=LOA1}
C {lab_pin.sym} 1200 830 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {estimated wire, LO line, 10 fF} 1290 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=CWLA2
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l92 sig_type=std_logic lab=LOA2}
C {lab_pin.sym} 1600 830 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {estimated wire, LO line, 10 fF} 1690 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CWLA3
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l94 sig_type=std_logic lab=LOA3}
C {lab_pin.sym} 2000 830 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {estimated wire, LO line, 10 fF} 2090 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CWLB0
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l96 sig_type=std_logic lab=LOB0}
C {lab_pin.sym} 0 1030 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {estimated wire, LO line, 10 fF} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CWLB1
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l98 sig_type=std_logic lab=LOB1}
C {lab_pin.sym} 400 1030 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {estimated wire, LO line, 10 fF} 490 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CWLB2
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l100 sig_type=std_logic lab=LOB2}
C {lab_pin.sym} 800 1030 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {estimated wire, LO line, 10 fF} 890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CWLB3
model=cap_cmim
w=2.5u
l=2.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l102 sig_type=std_logic lab=LOB3}
C {lab_pin.sym} 1200 1030 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {estimated wire, LO line, 10 fF} 1290 960 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
code_driver  code bit buffers with true and complement outputs
============================================================} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=D0}
C {ipin.sym} -700 -370 0 0 {name=p2 lab=D1}
C {ipin.sym} -700 -340 0 0 {name=p3 lab=D2}
C {ipin.sym} -700 -310 0 0 {name=p4 lab=D3}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=D4}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=D5}
C {ipin.sym} -700 -220 0 0 {name=p7 lab=EN}
C {opin.sym} -700 -190 0 0 {name=p8 lab=Q0}
C {opin.sym} -700 -160 0 0 {name=p9 lab=Q1}
C {opin.sym} -700 -130 0 0 {name=p10 lab=Q2}
C {opin.sym} -700 -100 0 0 {name=p11 lab=Q3}
C {opin.sym} -700 -70 0 0 {name=p12 lab=Q4}
C {opin.sym} -700 -40 0 0 {name=p13 lab=Q5}
C {opin.sym} -700 -10 0 0 {name=p14 lab=QB0}
C {opin.sym} -700 20 0 0 {name=p15 lab=QB1}
C {opin.sym} -700 50 0 0 {name=p16 lab=QB2}
C {opin.sym} -700 80 0 0 {name=p17 lab=QB3}
C {opin.sym} -700 110 0 0 {name=p18 lab=QB4}
C {opin.sym} -700 140 0 0 {name=p19 lab=QB5}
C {iopin.sym} -700 170 0 0 {name=p20 lab=VDD}
C {iopin.sym} -700 200 0 0 {name=p21 lab=VSS}
T {Enable} 0 -680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -420 0 1 {name=l6 sig_type=std_logic lab=NI}
C {lab_pin.sym} -20 -450 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {stacked pull-down, two off devices with EN low} 60 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=NI}
C {lab_pin.sym} 20 -270 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {Rails} 800 -680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -600 0 0 {name=MPH l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -570 0 1 {name=l14 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 780 -600 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {thick-oxide header of the true stages} 860 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -450 0 0 {name=CRESH model=cap_cmim w=60u l=60u m=4 spiceprefix=X}
C {lab_pin.sym} 800 -480 0 0 {name=l17 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 800 -420 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {21.6 pF reservoir of the true stages} 860 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MNF l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l19 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 820 -270 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -300 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 -300 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {thick-oxide footer of the complement stages, which hold QB high in power-down} 860 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CRESF model=cap_cmim w=60u l=60u m=4 spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -120 0 0 {name=l24 sig_type=std_logic lab=VSSL}
T {21.6 pF reservoir of the complement stages} 860 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPQ0 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 230 0 1 {name=l26 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {bit 0 true output, 45 fF of switch gates and wire} 60 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNQ0 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 420 230 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l31 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 420 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPR0 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 230 0 1 {name=l34 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 1580 200 0 0 {name=l35 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1620 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {bit 0 complement} 1660 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNR0 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l37 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 2020 230 0 1 {name=l38 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 1980 200 0 0 {name=l39 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2020 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPQ1 l=0.13u w=6.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 630 0 1 {name=l42 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -20 600 0 0 {name=l43 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {bit 1 true output, 70 fF of switch gates and wire} 60 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNQ1 l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 420 630 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l47 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 420 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPR1 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 630 0 1 {name=l50 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 1580 600 0 0 {name=l51 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1620 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {bit 1 complement} 1660 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNR1 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l53 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 2020 630 0 1 {name=l54 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 1980 600 0 0 {name=l55 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2020 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPQ2 l=0.13u w=11.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l57 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 1030 0 1 {name=l58 sig_type=std_logic lab=Q2}
C {lab_pin.sym} -20 1000 0 0 {name=l59 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 20 1000 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {bit 2 true output, 120 fF of switch gates and wire} 60 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNQ2 l=0.13u w=5.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l61 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 420 1030 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l63 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 420 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPR2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1030 0 1 {name=l66 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1580 1000 0 0 {name=l67 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1620 1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {bit 2 complement} 1660 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNR2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l69 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 2020 1030 0 1 {name=l70 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 1980 1000 0 0 {name=l71 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2020 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPQ3 l=0.13u w=21.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l73 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 1430 0 1 {name=l74 sig_type=std_logic lab=Q3}
C {lab_pin.sym} -20 1400 0 0 {name=l75 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 20 1400 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {bit 3 true output, 220 fF of switch gates and wire} 60 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNQ3 l=0.13u w=10.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l77 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 420 1430 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1400 0 0 {name=l79 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 420 1400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPR3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1430 0 1 {name=l82 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 1580 1400 0 0 {name=l83 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1620 1400 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {bit 3 complement} 1660 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MNR3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l85 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 2020 1430 0 1 {name=l86 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 1980 1400 0 0 {name=l87 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2020 1400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPQ4 l=0.13u w=41u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l89 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 1830 0 1 {name=l90 sig_type=std_logic lab=Q4}
C {lab_pin.sym} -20 1800 0 0 {name=l91 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 20 1800 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {bit 4 true output, 420 fF of switch gates and wire} 60 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNQ4 l=0.13u w=20.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l93 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 420 1830 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1800 0 0 {name=l95 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 420 1800 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPR4 l=0.13u w=13.67u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1830 0 1 {name=l98 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 1580 1800 0 0 {name=l99 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1620 1800 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {bit 4 complement} 1660 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MNR4 l=0.13u w=6.83u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l101 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 2020 1830 0 1 {name=l102 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 1980 1800 0 0 {name=l103 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2020 1800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPQ5 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l105 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 2230 0 1 {name=l106 sig_type=std_logic lab=Q5}
C {lab_pin.sym} -20 2200 0 0 {name=l107 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 20 2200 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {bit 5 true output, 820 fF of switch gates and wire} 60 2180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MNQ5 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l109 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 420 2230 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2200 0 0 {name=l111 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 420 2200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MPR5 l=0.13u w=26.67u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2230 0 1 {name=l114 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 1580 2200 0 0 {name=l115 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1620 2200 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {bit 5 complement} 1660 2180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MNR5 l=0.13u w=13.33u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2170 0 1 {name=l117 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 2020 2230 0 1 {name=l118 sig_type=std_logic lab=VSSL}
C {lab_pin.sym} 1980 2200 0 0 {name=l119 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2020 2200 0 1 {name=l120 sig_type=std_logic lab=VSS}

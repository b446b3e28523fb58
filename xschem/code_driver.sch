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
C {opin.sym} -700 -220 0 0 {name=p7 lab=Q0}
C {opin.sym} -700 -190 0 0 {name=p8 lab=Q1}
C {opin.sym} -700 -160 0 0 {name=p9 lab=Q2}
C {opin.sym} -700 -130 0 0 {name=p10 lab=Q3}
C {opin.sym} -700 -100 0 0 {name=p11 lab=Q4}
C {opin.sym} -700 -70 0 0 {name=p12 lab=Q5}
C {opin.sym} -700 -40 0 0 {name=p13 lab=QB0}
C {opin.sym} -700 -10 0 0 {name=p14 lab=QB1}
C {opin.sym} -700 20 0 0 {name=p15 lab=QB2}
C {opin.sym} -700 50 0 0 {name=p16 lab=QB3}
C {opin.sym} -700 80 0 0 {name=p17 lab=QB4}
C {opin.sym} -700 110 0 0 {name=p18 lab=QB5}
C {iopin.sym} -700 140 0 0 {name=p19 lab=VDD}
C {iopin.sym} -700 170 0 0 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPQ0
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l46 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -20 200 0 0 {name=l47 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 20 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {bit 0 true output, 45 fF of switch gates and wire} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNQ0
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l49 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 420 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l51 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 420 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {bit 0 true output, 45 fF of switch gates and wire} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPR0
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l62 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 1580 200 0 0 {name=l63 sig_type=std_logic lab=D0}
C {lab_pin.sym} 1620 200 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {bit 0 complement, as wide as the true stage, since the pmos switch load dominates} 1690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MNR0
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 0 {name=l65 sig_type=std_logic lab=QB0}
C {lab_pin.sym} 2020 230 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l67 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2020 200 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {bit 0 complement, as wide as the true stage, since the pmos switch load dominates} 2090 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPQ1
l=0.13u
w=6.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l94 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -20 600 0 0 {name=l95 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 20 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {bit 1 true output, 70 fF of switch gates and wire} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNQ1
l=0.13u
w=3.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l97 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 420 630 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l99 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 420 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {bit 1 true output, 70 fF of switch gates and wire} 490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPR1
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 630 0 0 {name=l110 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 1580 600 0 0 {name=l111 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1620 600 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {bit 1 complement, as wide as the true stage, since the pmos switch load dominates} 1690 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNR1
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 0 {name=l113 sig_type=std_logic lab=QB1}
C {lab_pin.sym} 2020 630 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l115 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2020 600 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {bit 1 complement, as wide as the true stage, since the pmos switch load dominates} 2090 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPQ2
l=0.13u
w=11.7u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l142 sig_type=std_logic lab=Q2}
C {lab_pin.sym} -20 1000 0 0 {name=l143 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 20 1000 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {bit 2 true output, 120 fF of switch gates and wire} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNQ2
l=0.13u
w=5.85u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 0 {name=l145 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 420 1030 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l147 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 420 1000 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {bit 2 true output, 120 fF of switch gates and wire} 490 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPR2
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 970 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1030 0 0 {name=l158 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 1580 1000 0 0 {name=l159 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1620 1000 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {bit 2 complement, as wide as the true stage, since the pmos switch load dominates} 1690 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNR2
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 970 0 0 {name=l161 sig_type=std_logic lab=QB2}
C {lab_pin.sym} 2020 1030 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1000 0 0 {name=l163 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2020 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {bit 2 complement, as wide as the true stage, since the pmos switch load dominates} 2090 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPQ3
l=0.13u
w=21.5u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1430 0 0 {name=l190 sig_type=std_logic lab=Q3}
C {lab_pin.sym} -20 1400 0 0 {name=l191 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 20 1400 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {bit 3 true output, 220 fF of switch gates and wire} 90 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNQ3
l=0.13u
w=10.75u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 0 {name=l193 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 420 1430 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1400 0 0 {name=l195 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 420 1400 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {bit 3 true output, 220 fF of switch gates and wire} 490 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPR3
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1370 0 0 {name=l205 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1430 0 0 {name=l206 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 1580 1400 0 0 {name=l207 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1620 1400 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {bit 3 complement, as wide as the true stage, since the pmos switch load dominates} 1690 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MNR3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1370 0 0 {name=l209 sig_type=std_logic lab=QB3}
C {lab_pin.sym} 2020 1430 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1400 0 0 {name=l211 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2020 1400 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {bit 3 complement, as wide as the true stage, since the pmos switch load dominates} 2090 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPQ4
l=0.13u
w=41u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1830 0 0 {name=l238 sig_type=std_logic lab=Q4}
C {lab_pin.sym} -20 1800 0 0 {name=l239 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 20 1800 0 0 {name=l240 sig_type=std_logic lab=VDD}
T {bit 4 true output, 420 fF of switch gates and wire} 90 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNQ4
l=0.13u
w=20.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1770 0 0 {name=l241 sig_type=std_logic lab=Q4}
C {lab_pin.sym} 420 1830 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1800 0 0 {name=l243 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 420 1800 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {bit 4 true output, 420 fF of switch gates and wire} 490 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPR4
l=0.13u
w=13.67u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1770 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1830 0 0 {name=l254 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 1580 1800 0 0 {name=l255 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1620 1800 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {bit 4 complement, a third of the true stage, drives it and the pmos switches} 1690 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MNR4
l=0.13u
w=6.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1770 0 0 {name=l257 sig_type=std_logic lab=QB4}
C {lab_pin.sym} 2020 1830 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1800 0 0 {name=l259 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2020 1800 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {bit 4 complement, a third of the true stage, drives it and the pmos switches} 2090 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPQ5
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2170 0 0 {name=l285 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2230 0 0 {name=l286 sig_type=std_logic lab=Q5}
C {lab_pin.sym} -20 2200 0 0 {name=l287 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 20 2200 0 0 {name=l288 sig_type=std_logic lab=VDD}
T {bit 5 true output, 820 fF of switch gates and wire} 90 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MNQ5
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2170 0 0 {name=l289 sig_type=std_logic lab=Q5}
C {lab_pin.sym} 420 2230 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2200 0 0 {name=l291 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 420 2200 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {bit 5 true output, 820 fF of switch gates and wire} 490 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MPR5
l=0.13u
w=26.67u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2170 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 2230 0 0 {name=l302 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 1580 2200 0 0 {name=l303 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1620 2200 0 0 {name=l304 sig_type=std_logic lab=VDD}
T {bit 5 complement, a third of the true stage, drives it and the pmos switches} 1690 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MNR5
l=0.13u
w=13.33u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 2170 0 0 {name=l305 sig_type=std_logic lab=QB5}
C {lab_pin.sym} 2020 2230 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 2200 0 0 {name=l307 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2020 2200 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {bit 5 complement, a third of the true stage, drives it and the pmos switches} 2090 2160 0 0 0.2 0.2 {}

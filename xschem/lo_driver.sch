v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lo_driver  LO phase gated by bank select
============================================================} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=LO}
C {ipin.sym} -700 -370 0 0 {name=p2 lab=BANK_EN}
C {opin.sym} -700 -340 0 0 {name=p3 lab=OUT}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA
l=0.13u
w=22u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=NA}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=LO}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {NAND2 pull-up, wide so rising and falling delays match} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB
l=0.13u
w=22u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=NA}
C {lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=BANK_EN}
C {lab_pin.sym} 420 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
T {NAND2 pull-up, bank select, as the LO side} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNA
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l14 sig_type=std_logic lab=NA}
C {lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=NS}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=LO}
C {lab_pin.sym} 820 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {NAND2 stack, LO input last so the edge is fast, twice a single pull-down} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=BANK_EN}
C {lab_pin.sym} 1220 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {NAND2 stack, bank select, matches the LO device} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3
l=0.13u
w=68u
ng=17
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 600 0 0 {name=l40 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 600 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {final stage, 60 ps edges at slow into two mixer gates (0.45 pF)} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN3
l=0.13u
w=28u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 630 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l44 sig_type=std_logic lab=NA}
C {lab_pin.sym} 420 600 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {final stage, 60 ps edges at slow into two mixer gates (0.45 pF)} 490 560 0 0 0.2 0.2 {}

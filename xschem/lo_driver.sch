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
C {ipin.sym} -700 -340 0 0 {name=p3 lab=EN}
C {opin.sym} -700 -310 0 0 {name=p4 lab=OUT}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -700 -250 0 0 {name=p6 lab=VSS}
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
T {Rail} 700 -680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -600 0 0 {name=MPH l=0.45u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -570 0 1 {name=l14 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 680 -600 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {thick-oxide header, leaks a tenth of a thin-oxide one; carries the average current} 760 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -400 0 0 {name=CRES model=cap_cmim w=60u l=60u m=4 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 0 {name=l17 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 700 -370 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {21.6 pF reservoir, supplies the edge current} 760 -420 0 0 0.25 0.25 {}
T {Gate} 1500 -680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPA l=0.13u w=22u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l19 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1520 -570 0 1 {name=l20 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1480 -600 0 0 {name=l21 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1520 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -450 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -480 0 1 {name=l23 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1520 -420 0 1 {name=l24 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1480 -450 0 0 {name=l25 sig_type=std_logic lab=BANK_EN}
C {lab_pin.sym} 1520 -450 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {keeper only, a bank turned off mid-pulse ends with the LO edge} 1560 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MNA l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l27 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1520 -270 0 1 {name=l28 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1480 -300 0 0 {name=l29 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1520 -300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {LO input last, so the edge is fast} 1560 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MNB l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l31 sig_type=std_logic lab=NS}
C {lab_pin.sym} 1520 -120 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -150 0 0 {name=l33 sig_type=std_logic lab=BANK_EN}
C {lab_pin.sym} 1520 -150 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {bank select, twice MNA: its gate does not toggle at the LO rate, so width speeds the rising edge at no LO power} 1560 -170 0 0 0.25 0.25 {}
T {Output} 2300 -680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MP3 l=0.13u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -630 0 1 {name=l35 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2320 -570 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2280 -600 0 0 {name=l37 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2320 -600 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {final stage, 60 ps edges at slow into two signal mixer gates} 2360 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -450 0 0 {name=MN3 l=0.13u w=22u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -480 0 1 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 -420 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 -450 0 0 {name=l41 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2320 -450 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2320 -270 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 -300 0 0 {name=l45 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2320 -300 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {holds OUT low while the rail floats in power-down} 2360 -320 0 0 0.25 0.25 {}

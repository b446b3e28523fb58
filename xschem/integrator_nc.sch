v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=VG}
C {lab_pin.sym} -400 -600 0 0 {name=l7 sig_type=std_logic lab=VG}
C {opin.sym} -400 -560 0 0 {name=p2 lab=OUT}
C {lab_pin.sym} -400 -560 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=AZ}
C {lab_pin.sym} -400 -520 0 0 {name=l11 sig_type=std_logic lab=AZ}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=EN}
C {lab_pin.sym} -400 -480 0 0 {name=l13 sig_type=std_logic lab=EN}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {lab_pin.sym} -400 -440 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -400 -400 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {integrator_nc  NC path integrator at half the main current} -400 -700 0 0 0.40 0.40 {}
T {Control inputs} 0 -680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MAZ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l21 sig_type=std_logic lab=AZB}
C {lab_pin.sym} -20 -600 0 0 {name=l22 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 20 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {local inverter, AZB drives the two dummies, about 80 fF} 60 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MAZ1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l27 sig_type=std_logic lab=AZB}
C {lab_pin.sym} -20 -500 0 0 {name=l28 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 20 -530 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {twice the n width for equal edges} 60 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MEN1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l33 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -200 0 0 {name=l34 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {local inverter, ENB drives the header gate, about 0.4 pF} 60 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MEN1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l39 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -100 0 0 {name=l40 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -130 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {twice the n width} 60 -120 0 0 0.25 0.25 {}
T {Power switches} 700 -680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MHDR l=0.3u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -570 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 -600 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 -630 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -600 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {header, half the main cell's for half its current, and half its leakage at fast} 760 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -350 0 0 {name=MFTR l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 680 -350 0 0 {name=l53 sig_type=std_logic lab=EN}
C {lab_pin.sym} 720 -320 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -350 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {footer, half the main cell's. EN drives its gate directly} 760 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=CDEC model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 -70 0 0 {name=l59 sig_type=std_logic lab=VSSA}
T {2.7 pF local decoupling of the switched rails} 760 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MHOLDA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l160 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 100 0 0 {name=l161 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 130 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {VDDA hold in power-down. With both power switches off, the switched rails sat between two leakage currents and the operating point at slow did not converge. It carries only the header's leakage} 760 80 0 0 0.25 0.25 {}
T {Amplifier} 1400 -680 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=M1P l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l63 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1380 -600 0 0 {name=l64 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -600 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {first stage, 2 units (unit n 1u, p 2u, one finger each, L 0.3u)} 1460 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -500 0 0 {name=M1N l=0.3u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l69 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1380 -500 0 0 {name=l70 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 -470 0 1 {name=l71 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 -500 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {equal finger widths give every stage the same trip point} 1460 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=M2P l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -220 0 1 {name=l75 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1380 -250 0 0 {name=l76 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 -280 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -250 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {second stage, 1 unit: 1/gm2 below RZ at slow} 1460 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=M2N l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l81 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1380 -150 0 0 {name=l82 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 -120 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 -150 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {gain about 30} 1460 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=CM model=cap_cmim w=9.2u l=9.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l87 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1700 -170 0 0 {name=l88 sig_type=std_logic lab=NZ}
T {0.13 pF Miller cap, half the main cell's with half the first-stage current, so that stage 1 slews it as fast and the auto-zero recovers at slow} 1760 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1700 -50 0 0 {name=RZ w=0.5u l=128u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -80 0 0 {name=l91 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1700 -20 0 0 {name=l92 sig_type=std_logic lab=N2}
T {66 kohm in series with CM: twice the main cell's with half the CM, so the zero stays where it is. 83 kohm gave more margin but 0.37 % residue at slow} 1760 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M3P l=0.2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 0 0 0 {name=l96 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1420 -30 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 0 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {third stage, 5 units at L 0.2u: it charges the bank at wake-up within 300 ns at slow, which 4 units missed, and clears the NC held result in auto-zero} 1460 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M3N l=0.2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 100 0 0 {name=l102 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1420 130 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1420 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {fewer units leave auto-zero residue at slow} 1460 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MAZ l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 1 {name=l112 sig_type=std_logic lab=X}
C {lab_pin.sym} 2080 -600 0 0 {name=l113 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 2120 -570 0 1 {name=l114 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2120 -600 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {auto-zero switch, L 0.5u: threshold 0.38 V at 0.5 V source at slow (DC sweep), 0.64 kohm. AZ drives its gate directly} 2160 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -480 0 0 {name=MDX l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l118 sig_type=std_logic lab=X}
C {lab_pin.sym} 2080 -480 0 0 {name=l119 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 2120 -450 0 1 {name=l120 sig_type=std_logic lab=X}
C {lab_pin.sym} 2120 -480 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {half-size dummy on X, takes the charge of MAZ} 2160 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -360 0 0 {name=MDO l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=l124 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 -360 0 0 {name=l125 sig_type=std_logic lab=AZB}
C {lab_pin.sym} 2120 -330 0 1 {name=l126 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2120 -360 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {half-size dummy on OUT} 2160 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -230 0 0 {name=MHOLDX l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -260 0 1 {name=l164 sig_type=std_logic lab=X}
C {lab_pin.sym} 2080 -230 0 0 {name=l165 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 -200 0 1 {name=l166 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2120 -230 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {ties X to OUT in power-down, where MAZ is off and X had no DC path. L 0.5u as MAZ, for low leakage while integrating} 2160 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MRST l=0.13u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l130 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2080 -100 0 0 {name=l131 sig_type=std_logic lab=AZ}
C {lab_pin.sym} 2120 -70 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -100 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {virtual-ground reset through RB, 23 ohm at slow. AZ drives its gate directly} 2160 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 100 0 0 {name=CLS model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l136 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2100 130 0 0 {name=l137 sig_type=std_logic lab=X}
T {2 pF level shift: 10 mV offset allows 20 fC residual charge on X} 2160 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CBANK model=cap_cmim w=30u l=30u m=185 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l140 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2100 430 0 0 {name=l141 sig_type=std_logic lab=OUT}
T {250 pF integrating bank, as in the main cell, since the fixed NC weight of the output combination assumes it} 2160 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 700 0 0 {name=RB w=6.7u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 670 0 0 {name=l144 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2100 730 0 0 {name=l145 sig_type=std_logic lab=NR}
T {30 ohm in the reset path: in auto-zero it puts a zero in series with the bank, which keeps that loop stable. Out of the integrate loop, so VG stays low at the LO harmonics. 0.5 um is the kit's shortest rppd} 2160 680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CVG model=cap_cmim w=58u l=58u m=8 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l146 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2100 1030 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {40 pF shunt, half the main cell's: the NC virtual ground is not in the antenna match, and the smaller shunt loads OUT less through the bank, which holds the integrate margin at ss_bcs. 80 pF left 49.9 deg there} 2160 980 0 0 0.25 0.25 {}
C {capa.sym} 2500 100 0 0 {name=CWVG m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2500 70 0 0 {name=l148 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2500 130 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {estimated wire load of VG} 2560 80 0 0 0.25 0.25 {}
C {capa.sym} 2500 500 0 0 {name=CWOUT m=1 value=50f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2500 470 0 0 {name=l152 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2500 530 0 0 {name=l153 sig_type=std_logic lab=VSS}
T {estimated wire load of OUT} 2560 480 0 0 0.25 0.25 {}

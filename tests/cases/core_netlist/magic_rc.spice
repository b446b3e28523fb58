* core_netlist test case: Magic's resistance extraction, in its own form
.subckt rf_core RIN_P RB0 RB1 LOA0 VG_IP_A VSS
X0 RIN_P.t0 a_1.t0 VSS.t0 rppd l=3.85u w=2.75u
X1 a_1.t1 RIN_P.t1 VSS.t1 rppd l=3.85u w=2.75u
X2 RIN_P.t2 a_2.t0 VSS.t2 rppd l=3.85u w=2.75u
X3 a_1.t2 RB0.t0 a_3.t0 VSS.t3 sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u
X4 a_3.t1 RB0.t1 a_1.t3 VSS.t3 sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u
X5 a_2.t1 RB1.t0 a_3.t2 VSS.t4 sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u
X6 a_3.t3 LOA0.t0 VG_IP_A.t0 VSS.t5 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X7 VSS.t6 VSS.t7 VSS.t8 rppd l=3.85u w=2.75u
R0 RIN_P RIN_P.n0 1.0
R1 RIN_P.n0 RIN_P.t0 2.0
R2 RIN_P.n0 RIN_P.t1 2.0
R3 RIN_P.n0 RIN_P.t2 3.0
R4 a_1.t0 a_1.n0 0.5
R5 a_1.t1 a_1.n0 0.5
R6 a_1.n0 a_1.n1 4.0
R7 a_1.n1 a_1.t2 1.0
R8 a_1.n1 a_1.t3 1.0
R9 a_2.t0 a_2.t1 6.0
R10 a_3.t0 a_3.n0 1.0
R11 a_3.t1 a_3.n0 1.0
R12 a_3.t2 a_3.n0 2.5
R13 a_3.n0 a_3.t3 0.25
R14 VG_IP_A.t0 VG_IP_A 0.75
.ends

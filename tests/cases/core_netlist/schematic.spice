* core_netlist test case: two bits and one mixer switch of one side
.subckt rf_core RIN_P RB0 RB1 LOA0 VG_IP_A VSS
XRP0[1] RIN_P DP0 VSS rppd w=2.75u l=3.85u m=1 b=0
XRP0[0] RIN_P DP0 VSS rppd w=2.75u l=3.85u m=1 b=0
XMRP0 DP0 RB0 M_P VSS sg13_lv_nmos w=14u l=0.13u ng=2 m=1
XRP1 RIN_P DP1 VSS rppd w=2.75u l=3.85u m=1 b=0
XMRP1 DP1 RB1 M_P VSS sg13_lv_nmos w=7u l=0.13u ng=1 m=1
XMXPA0 M_P LOA0 VG_IP_A VSS sg13_lv_nmos w=10u l=0.13u ng=1 m=1
.ends

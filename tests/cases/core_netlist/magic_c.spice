* core_netlist test case: Magic's capacitance extraction, in its own form
.subckt rf_core RIN_P RB0 RB1 LOA0 VG_IP_A VSS
C0 RIN_P VSS 10f
C1 a_1# VSS 8f
C2 a_3# LOA0 2f
C3 a_2# VSS 1f
C4 a_9# VSS 5f
C5 VG_IP_A VSS 3f
.ends

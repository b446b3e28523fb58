* ==============================================================================
* frontend.spice  receiver with the R DAC tied to the antenna
* ==============================================================================

.subckt frontend RF_P RF_N LO0 LO1 LO2 LO3 T0 T1 T2
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 GCODE0 GCODE1 GCODE2 GCODE3 GCODE4 GCODE5 LOEN_A LOEN_B NCEN_A NCEN_B AZ_A AZ_B GRST AEN
+ OUT_M_IP_A OUT_M_QP_A OUT_M_IN_A OUT_M_QN_A OUT_M_IP_B OUT_M_QP_B OUT_M_IN_B OUT_M_QN_B
+ OUT_N_IP_A OUT_N_QP_A OUT_N_IN_A OUT_N_QN_A OUT_N_IP_B OUT_N_QP_B OUT_N_IN_B OUT_N_QN_B
+ VDD VSS

xreceiver RF_P RF_N RF_P RF_N LO0 LO1 LO2 LO3 T0 T1 T2
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 GCODE0 GCODE1 GCODE2 GCODE3 GCODE4 GCODE5 LOEN_A LOEN_B NCEN_A NCEN_B AZ_A AZ_B GRST AEN
+ OUT_M_IP_A OUT_M_QP_A OUT_M_IN_A OUT_M_QN_A OUT_M_IP_B OUT_M_QP_B OUT_M_IN_B OUT_M_QN_B
+ OUT_N_IP_A OUT_N_QP_A OUT_N_IN_A OUT_N_QN_A OUT_N_IP_B OUT_N_QP_B OUT_N_IN_B OUT_N_QN_B
+ VDD VSS receiver

.ends frontend

* ==============================================================================
* receiver.spice  analog receiver with R DAC input ports
* ==============================================================================

.subckt receiver RF_P RF_N RIN_P RIN_N LO0 LO1 LO2 LO3 T0 T1 T2
+ RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 GCODE0 GCODE1 GCODE2 GCODE3 GCODE4 GCODE5 LOEN_A LOEN_B NCEN_A NCEN_B AZ_A AZ_B GRST AEN
+ OUT_M_IP_A OUT_M_QP_A OUT_M_IN_A OUT_M_QN_A OUT_M_IP_B OUT_M_QP_B OUT_M_IN_B OUT_M_QN_B
+ OUT_N_IP_A OUT_N_QP_A OUT_N_IN_A OUT_N_QN_A OUT_N_IP_B OUT_N_QP_B OUT_N_IN_B OUT_N_QN_B
+ VDD VSS

* ---------------------------------------------------------------- code drivers
xrcode RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5 AEN
+ rb0 rb1 rb2 rb3 rb4 rb5 rbb0 rbb1 rbb2 rbb3 rbb4 rbb5 VDD VSS code_driver
xgcode GCODE0 GCODE1 GCODE2 GCODE3 GCODE4 GCODE5 AEN
+ gb0 gb1 gb2 gb3 gb4 gb5 gbb0 gbb1 gbb2 gbb3 gbb4 gbb5 VDD VSS code_driver

* ---------------------------------------------------------------- LO drivers
xlo_m_a0  LO0 LOEN_A AEN lo_m_a0 VDD VSS lo_driver
xlo_m_a1  LO1 LOEN_A AEN lo_m_a1 VDD VSS lo_driver
xlo_m_a2  LO2 LOEN_A AEN lo_m_a2 VDD VSS lo_driver
xlo_m_a3  LO3 LOEN_A AEN lo_m_a3 VDD VSS lo_driver
xlo_m_b0  LO0 LOEN_B AEN lo_m_b0 VDD VSS lo_driver
xlo_m_b1  LO1 LOEN_B AEN lo_m_b1 VDD VSS lo_driver
xlo_m_b2  LO2 LOEN_B AEN lo_m_b2 VDD VSS lo_driver
xlo_m_b3  LO3 LOEN_B AEN lo_m_b3 VDD VSS lo_driver
xlo_n_a0  LO0 NCEN_A AEN lo_n_a0 VDD VSS lo_driver_nc
xlo_n_a1  LO1 NCEN_A AEN lo_n_a1 VDD VSS lo_driver_nc
xlo_n_a2  LO2 NCEN_A AEN lo_n_a2 VDD VSS lo_driver_nc
xlo_n_a3  LO3 NCEN_A AEN lo_n_a3 VDD VSS lo_driver_nc
xlo_n_b0  LO0 NCEN_B AEN lo_n_b0 VDD VSS lo_driver_nc
xlo_n_b1  LO1 NCEN_B AEN lo_n_b1 VDD VSS lo_driver_nc
xlo_n_b2  LO2 NCEN_B AEN lo_n_b2 VDD VSS lo_driver_nc
xlo_n_b3  LO3 NCEN_B AEN lo_n_b3 VDD VSS lo_driver_nc

* ---------------------------------------------------------------- signal path
xcore RIN_P RIN_N rb0 rb1 rb2 rb3 rb4 rb5
+ lo_m_a0 lo_m_a1 lo_m_a2 lo_m_a3 lo_m_b0 lo_m_b1 lo_m_b2 lo_m_b3
+ vg_m_ip_a vg_m_qp_a vg_m_in_a vg_m_qn_a vg_m_ip_b vg_m_qp_b vg_m_in_b vg_m_qn_b VSS rf_core

xint_m_ip_a vg_m_ip_a OUT_M_IP_A AZ_A AEN VDD VSS integrator
xint_m_qp_a vg_m_qp_a OUT_M_QP_A AZ_A AEN VDD VSS integrator
xint_m_in_a vg_m_in_a OUT_M_IN_A AZ_A AEN VDD VSS integrator
xint_m_qn_a vg_m_qn_a OUT_M_QN_A AZ_A AEN VDD VSS integrator
xint_m_ip_b vg_m_ip_b OUT_M_IP_B AZ_B AEN VDD VSS integrator
xint_m_qp_b vg_m_qp_b OUT_M_QP_B AZ_B AEN VDD VSS integrator
xint_m_in_b vg_m_in_b OUT_M_IN_B AZ_B AEN VDD VSS integrator
xint_m_qn_b vg_m_qn_b OUT_M_QN_B AZ_B AEN VDD VSS integrator

* ---------------------------------------------------------------- noise-cancelling path
xgm_p RF_P n_p gb0 gb1 gb2 gb3 gb4 gb5 gbb0 gbb1 gbb2 gbb3 gbb4 gbb5
+ T0 T1 T2 GRST AEN VDD VSS gm_dac
xgm_n RF_N n_n gb0 gb1 gb2 gb3 gb4 gb5 gbb0 gbb1 gbb2 gbb3 gbb4 gbb5
+ T0 T1 T2 GRST AEN VDD VSS gm_dac

xncmix n_p n_n lo_n_a0 lo_n_a1 lo_n_a2 lo_n_a3 lo_n_b0 lo_n_b1 lo_n_b2 lo_n_b3
+ vg_n_ip_a vg_n_qp_a vg_n_in_a vg_n_qn_a vg_n_ip_b vg_n_qp_b vg_n_in_b vg_n_qn_b VSS nc_mixer

xint_n_ip_a vg_n_ip_a OUT_N_IP_A AZ_A AEN VDD VSS integrator_nc
xint_n_qp_a vg_n_qp_a OUT_N_QP_A AZ_A AEN VDD VSS integrator_nc
xint_n_in_a vg_n_in_a OUT_N_IN_A AZ_A AEN VDD VSS integrator_nc
xint_n_qn_a vg_n_qn_a OUT_N_QN_A AZ_A AEN VDD VSS integrator_nc
xint_n_ip_b vg_n_ip_b OUT_N_IP_B AZ_B AEN VDD VSS integrator_nc
xint_n_qp_b vg_n_qp_b OUT_N_QP_B AZ_B AEN VDD VSS integrator_nc
xint_n_in_b vg_n_in_b OUT_N_IN_B AZ_B AEN VDD VSS integrator_nc
xint_n_qn_b vg_n_qn_b OUT_N_QN_B AZ_B AEN VDD VSS integrator_nc

.ends receiver

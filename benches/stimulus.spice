* ==============================================================================
* stimulus.spice  supply, clocks, LO and sequencer around the front end
* ==============================================================================

* The including deck sets t_enable, trim_code and the RF source. Every clock
* and control comes through a source impedance with a real edge.

.param t_lo       = {1 / 403.5e6}
.param t_lo_edge  = 40p
.param t_clk      = {1 / 256e6}
.param t_clk_edge = 50p
.param r_drive    = 50

* ---------------------------------------------------------------- solver
* trap with reltol 1e-3, and trtol kept at 7 although XSPICE devices are
* present (ngspice would cut it to 1). README's CPU table records the
* comparison with gear and reltol 1e-4 at typical.
.options method=trap reltol=1e-3 xtrtol=7 klu

* ---------------------------------------------------------------- supply
vvdd vdd 0 {vdd}

* ---------------------------------------------------------------- LO phases, 25 % duty
vlo0 lo0_source 0 pulse(0 {vdd} {0.00 * t_lo} {t_lo_edge} {t_lo_edge} {t_lo / 4 - t_lo_edge} {t_lo})
vlo1 lo1_source 0 pulse(0 {vdd} {0.25 * t_lo} {t_lo_edge} {t_lo_edge} {t_lo / 4 - t_lo_edge} {t_lo})
vlo2 lo2_source 0 pulse(0 {vdd} {0.50 * t_lo} {t_lo_edge} {t_lo_edge} {t_lo / 4 - t_lo_edge} {t_lo})
vlo3 lo3_source 0 pulse(0 {vdd} {0.75 * t_lo} {t_lo_edge} {t_lo_edge} {t_lo / 4 - t_lo_edge} {t_lo})
rlo0 lo0_source lo0 {r_drive}
rlo1 lo1_source lo1 {r_drive}
rlo2 lo2_source lo2 {r_drive}
rlo3 lo3_source lo3 {r_drive}

* ---------------------------------------------------------------- clock, reset, enable
vclk   clk_source   0 pulse(0 {vdd} {t_clk / 2} {t_clk_edge} {t_clk_edge} {t_clk / 2 - t_clk_edge} {t_clk})
vrst   rst_source   0 pwl(0 0 2n 0 {2n + 100p} {vdd})
ven    en_source    0 pwl(0 0 {t_enable} 0 {t_enable + 100p} {vdd})
rclk   clk_source   clk   {r_drive}
rrst   rst_source   rst_n {r_drive}
ren    en_source    en    {r_drive}

* ---------------------------------------------------------------- trim pins
vt0 t0_source 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vt1 t1_source 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 t2_source 0 {vdd * floor(trim_code / 4)}
rt0 t0_source t0 {r_drive}
rt1 t1_source t1 {r_drive}
rt2 t2_source t2 {r_drive}

* ---------------------------------------------------------------- sequencer
xsequencer clk rst_n en rcode0 rcode1 rcode2 rcode3 rcode4 rcode5
+ gcode0 gcode1 gcode2 gcode3 gcode4 gcode5 loen_a loen_b ncen_a ncen_b az_a az_b grst aen
+ sample bank ready vdd 0 sequencer_cosim

* ---------------------------------------------------------------- output loads
* Each output drives the sampling capacitor of its converter.
.param c_sample = 6p
cload_m_ip_a out_m_ip_a 0 {c_sample}
cload_m_qp_a out_m_qp_a 0 {c_sample}
cload_m_in_a out_m_in_a 0 {c_sample}
cload_m_qn_a out_m_qn_a 0 {c_sample}
cload_m_ip_b out_m_ip_b 0 {c_sample}
cload_m_qp_b out_m_qp_b 0 {c_sample}
cload_m_in_b out_m_in_b 0 {c_sample}
cload_m_qn_b out_m_qn_b 0 {c_sample}
cload_n_ip_a out_n_ip_a 0 {c_sample}
cload_n_qp_a out_n_qp_a 0 {c_sample}
cload_n_in_a out_n_in_a 0 {c_sample}
cload_n_qn_a out_n_qn_a 0 {c_sample}
cload_n_ip_b out_n_ip_b 0 {c_sample}
cload_n_qp_b out_n_qp_b 0 {c_sample}
cload_n_in_b out_n_in_b 0 {c_sample}
cload_n_qn_b out_n_qn_b 0 {c_sample}

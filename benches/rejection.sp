* rejection bench: a 16 MHz window on bank A, then a 0.5 MHz window on bank B

* ==============================================================================
* rejection.sp  FA rejection at 16 MHz against 0.5 MHz
* ==============================================================================

.include $ROOT/spice/receiver.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/sequencer_cosim.spice

.param t_enable  = 10n
.param trim_code = 4
.include $ROOT/benches/stimulus.spice

* ---------------------------------------------------------------- antenna, 50 ohm each side
* The 16 MHz window runs first, on freshly auto-zeroed banks, so no result of
* the 0.5 MHz window can leak into it. The tone changes at the window edge,
* where both codes are zero.
.param f_lo   = 403.5e6
.param f_stop = {f_lo + 16e6}
.param f_pass = {f_lo + 0.5e6}
.param emf    = 20e-3
bsp rfp_source 0 v = v(loen_a) > {vdd / 2} ? emf * sin(2 * pi * f_stop * time) : emf * sin(2 * pi * f_pass * time)
bsn rfn_source 0 v = -v(rfp_source)
rsp rfp_source rf_p 50
rsn rfn_source rf_n 50

* ---------------------------------------------------------------- device under test
xdut rf_p rf_n lo0 lo1 lo2 lo3 t0 t1 t2
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 gcode0 gcode1 gcode2 gcode3 gcode4 gcode5
+ loen_a loen_b ncen_a ncen_b az_a az_b grst aen
+ out_m_ip_a out_m_qp_a out_m_in_a out_m_qn_a out_m_ip_b out_m_qp_b out_m_in_b out_m_qn_b
+ out_n_ip_a out_n_qp_a out_n_in_a out_n_qn_a out_n_ip_b out_n_qp_b out_n_in_b out_n_qn_b
+ vdd 0 frontend

.tran 0.25n 0.75u 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(sample) v(az_a)
+ v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a) v(out_m_ip_b) v(out_m_qp_b) v(out_m_in_b) v(out_m_qn_b)
+ v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a) v(out_n_ip_b) v(out_n_qp_b) v(out_n_in_b) v(out_n_qn_b)
run
rusage time
linearize
wrdata rejection_waves.txt v(sample) v(az_a)
+ v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a) v(out_m_ip_b) v(out_m_qp_b) v(out_m_in_b) v(out_m_qn_b)
+ v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a) v(out_n_ip_b) v(out_n_qp_b) v(out_n_in_b) v(out_n_qn_b)
.endc
.end

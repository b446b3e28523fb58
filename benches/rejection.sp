* rejection bench: three stopband windows, a 0.5 MHz window on each bank, then two without a tone

* ==============================================================================
* rejection.sp  FA rejection at 16 MHz and two off-grid tones
* ==============================================================================

.include $ROOT/spice/receiver.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/sequencer_cosim.spice

.param t_enable  = 10n
* Untrimmed: one fixed code at every corner
.param trim_code = 2
.include $ROOT/benches/stimulus.spice

* ---------------------------------------------------------------- tone plan
* Window 1 (bank A) settles and is not read. Windows 2 to 4 carry the
* stopband tones on freshly auto-zeroed banks, so no reference result can
* leak into them, and windows 5 and 6 carry the 0.5 MHz reference on banks A
* and B. Windows 7 and 8 carry no tone and read each bank's output offset.
* 22 and 26.5 MHz lie off the window's 4 MHz Fourier grid, near the worst of
* the stopband below 64 MHz. The tone changes in the middle of step 0, where
* both codes are zero, and v(tone) records its index.
.param t_window = 250n
.param t_first  = {t_enable + 158.5n}
.param f_lo     = 403.5e6
.param emf      = 20e-3
btone tone 0 v = time < {t_first + t_window} ? 0 :
+                time < {t_first + 2 * t_window} ? 1 :
+                time < {t_first + 3 * t_window} ? 2 :
+                time < {t_first + 4 * t_window} ? 3 :
+                time < {t_first + 6 * t_window} ? 0 : 4
bsp rfp_source 0 v = (v(tone) < 3.5 ? emf : 0) * sin(2 * pi * (f_lo + (v(tone) < 0.5 ? 0.5e6 : v(tone) < 1.5 ? 16e6 : v(tone) < 2.5 ? 22e6 : 26.5e6)) * time)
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

.tran 0.25n 2.23u 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(sample) v(az_a) v(tone)
+ v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a) v(out_m_ip_b) v(out_m_qp_b) v(out_m_in_b) v(out_m_qn_b)
+ v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a) v(out_n_ip_b) v(out_n_qp_b) v(out_n_in_b) v(out_n_qn_b)
run
rusage time
linearize
wrdata rejection_waves.txt v(sample) v(az_a) v(tone)
+ v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a) v(out_m_ip_b) v(out_m_qp_b) v(out_m_in_b) v(out_m_qn_b)
+ v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a) v(out_n_ip_b) v(out_n_qp_b) v(out_n_in_b) v(out_n_qn_b)
.endc
.end

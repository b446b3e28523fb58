nc_mixer_dc
* ==============================================================================
* nc_mixer_dc  NC mixer switch resistance
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut n_p n_n loa0 loa1 loa2 loa3 lob0 lob1 lob2 lob3
+    vg_ip_a vg_qp_a vg_in_a vg_qn_a vg_ip_b vg_qp_b vg_in_b vg_qn_b 0 nc_mixer

* 10 mV across one switch of each input.
vnp    n_p     0  0.01
vnn    n_n     0  0.01
vip_a  vg_ip_a 0  0
vin_a  vg_in_a 0  0
vqp_a  vg_qp_a 0  0
vqn_a  vg_qn_a 0  0
vip_b  vg_ip_b 0  0
vin_b  vg_in_b 0  0
vqp_b  vg_qp_b 0  0
vqn_b  vg_qn_b 0  0

vloa0  loa0 0  {vdd}
vloa1  loa1 0  0
vloa2  loa2 0  0
vloa3  loa3 0  0
vlob0  lob0 0  0
vlob1  lob1 0  0
vlob2  lob2 0  0
vlob3  lob3 0  0

.tran 0.1n 5n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.meas tran inp  find i(vnp) at=4n
.meas tran inn  find i(vnn) at=4n

.meas tran nc_ron_p_ohm  param='-0.01 / inp'
.meas tran nc_ron_n_ohm  param='-0.01 / inn'

.end

rf_core_dc
* ==============================================================================
* rf_core_dc  R DAC levels and mixer switch resistance
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut rin_p rin_n rb0 rb1 rb2 rb3 rb4 rb5 loa0 loa1 loa2 loa3 lob0 lob1 lob2 lob3
+    vg_ip_a vg_qp_a vg_in_a vg_qn_a vg_ip_b vg_qp_b vg_in_b vg_qn_b 0 rf_core

* The schematic's devices alone, fed in the same way, give the reference that
* the drawn core's wiring is measured against.
.include $ROOT/build/netlist/rf_core_devices.spice

xref rin_p_ref rin_n rb0 rb1 rb2 rb3 rb4 rb5 loa0 loa1 loa2 loa3 lob0 lob1 lob2 lob3
+    vg_ip_a vg_qp_a vg_in_a vg_qn_a vg_ip_b vg_qp_b vg_in_b vg_qn_b 0 rf_core_devices

* 10 mV across R DAC and one mixer switch keeps every switch at its zero-bias resistance.
vin    rin_p   0  0.01
vinr   rin_p_ref 0  0.01
vinn   rin_n   0  0.01
vip_a  vg_ip_a 0  0
vin_a  vg_in_a 0  0
vqp_a  vg_qp_a 0  0
vqn_a  vg_qn_a 0  0
vip_b  vg_ip_b 0  0
vin_b  vg_in_b 0  0
vqp_b  vg_qp_b 0  0
vqn_b  vg_qn_b 0  0

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

vloa0  loa0 0  0
vloa1  loa1 0  0
vloa2  loa2 0  {vdd}
vloa3  loa3 0  0
vlob0  lob0 0  0
vlob1  lob1 0  0
vlob2  lob2 0  0
vlob3  lob3 0  0

* Codes 1, 2, 4, 8, 16, 32, 63, one per 10 ns segment.
.param tr = 0.1n
vrb0  rb0 0  pwl(0 {vdd} 10n {vdd} {10n+tr} 0 60n 0 {60n+tr} {vdd})
vrb1  rb1 0  pwl(0 0 10n 0 {10n+tr} {vdd} 20n {vdd} {20n+tr} 0 60n 0 {60n+tr} {vdd})
vrb2  rb2 0  pwl(0 0 20n 0 {20n+tr} {vdd} 30n {vdd} {30n+tr} 0 60n 0 {60n+tr} {vdd})
vrb3  rb3 0  pwl(0 0 30n 0 {30n+tr} {vdd} 40n {vdd} {40n+tr} 0 60n 0 {60n+tr} {vdd})
vrb4  rb4 0  pwl(0 0 40n 0 {40n+tr} {vdd} 50n {vdd} {50n+tr} 0 60n 0 {60n+tr} {vdd})
vrb5  rb5 0  pwl(0 0 50n 0 {50n+tr} {vdd} 60n {vdd})

.tran 0.1n 70n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* On the extracted core, m_p is the piece of the mixer input net that the
* extraction names so, near one end of its wiring.
.control
run

meas tran vm_c01   find v(xdut.m_p) at=9n
meas tran vm_c02   find v(xdut.m_p) at=19n
meas tran vm_c04   find v(xdut.m_p) at=29n
meas tran vm_c08   find v(xdut.m_p) at=39n
meas tran vm_c16   find v(xdut.m_p) at=49n
meas tran vm_c32   find v(xdut.m_p) at=59n
meas tran vm_c63   find v(xdut.m_p) at=69n

meas tran i_c01    find i(vin) at=9n
meas tran i_c02    find i(vin) at=19n
meas tran i_c04    find i(vin) at=29n
meas tran i_c08    find i(vin) at=39n
meas tran i_c16    find i(vin) at=49n
meas tran i_c32    find i(vin) at=59n
meas tran i_c63    find i(vin) at=69n

let rdac_ohm_c01  = (vm_c01 - 0.01) / i_c01
let rdac_ohm_c02  = (vm_c02 - 0.01) / i_c02
let rdac_ohm_c04  = (vm_c04 - 0.01) / i_c04
let rdac_ohm_c08  = (vm_c08 - 0.01) / i_c08
let rdac_ohm_c16  = (vm_c16 - 0.01) / i_c16
let rdac_ohm_c32  = (vm_c32 - 0.01) / i_c32
let rdac_ohm_c63  = (vm_c63 - 0.01) / i_c63
let rpath_ohm_c63 = -0.01 / i_c63
let mixer_ron_ohm = -vm_c63 / i_c63
echo rdac_ohm_c01 = $&rdac_ohm_c01
echo rdac_ohm_c02 = $&rdac_ohm_c02
echo rdac_ohm_c04 = $&rdac_ohm_c04
echo rdac_ohm_c08 = $&rdac_ohm_c08
echo rdac_ohm_c16 = $&rdac_ohm_c16
echo rdac_ohm_c32 = $&rdac_ohm_c32
echo rdac_ohm_c63 = $&rdac_ohm_c63
echo rpath_ohm_c63 = $&rpath_ohm_c63
echo mixer_ron_ohm = $&mixer_ron_ohm

* Wiring that the extraction adds to the RF path at full code
let wiring_path_i    = i(vin)
let wiring_devices_i = i(vinr)
set wiring_at    = 69n
set wiring_drive = 0.01
source $ROOT/benches/measure/wiring.control
.endc

.end

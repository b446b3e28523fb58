wiring resistance known answer, path 15 ohm against devices 12 ohm
* ==============================================================================
* wiring_known.sp  path of 15 ohm against devices of 12 ohm
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  rpath_devices_ohm_c63  12   0.01
* expect  wiring_ohm_c63         3   0.01

* ------------------------------------------------------------------------------
* Paths
* ------------------------------------------------------------------------------

vin     path     0  0.01
rpath   path     0  15
vinr    devices  0  0.01
rdev    devices  0  12

.tran 0.1n 70n

.control
run
let wiring_path_i    = i(vin)
let wiring_devices_i = i(vinr)
set wiring_at    = 69n
set wiring_drive = 0.01
source $ROOT/benches/measure/wiring.control
.endc

.end

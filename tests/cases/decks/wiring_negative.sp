wiring resistance known answer, path 12 ohm against devices 15 ohm
* ==============================================================================
* wiring_negative.sp  path of 12 ohm against devices of 15 ohm
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  rpath_devices_ohm_c63  15   0.01
* expect  wiring_ohm_c63         -3   0.01

* ------------------------------------------------------------------------------
* Paths
* ------------------------------------------------------------------------------

vin     path     0  0.01
rpath   path     0  12
vinr    devices  0  0.01
rdev    devices  0  15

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

wiring resistance read after the end of the run
* ==============================================================================
* wiring_short_run.sp  run ends before the reading time
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Paths
* ------------------------------------------------------------------------------

vin     path     0  0.01
rpath   path     0  15
vinr    devices  0  0.01
rdev    devices  0  12

.tran 0.1n 50n

.control
run
let wiring_path_i    = i(vin)
let wiring_devices_i = i(vinr)
set wiring_at    = 69n
set wiring_drive = 0.01
source $ROOT/benches/measure/wiring.control
.endc

.end

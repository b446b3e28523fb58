wiring resistance with the devices source missing
* ==============================================================================
* wiring_missing.sp  devices source missing from the circuit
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
* The deck reads vinr, which is not in the circuit.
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

virtual-ground impedance with a probe on a node that does not exist
* ==============================================================================
* vground_missing.sp  impedance probe on a missing node
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Probe and load
* ------------------------------------------------------------------------------

* The deck probes vgx, which is not in the circuit.
izvg    0       vg      dc 0 ac 1
vsense  vg      vgi     dc 0
rdut    vgi     0       10
cdut    vgi     0       15.915494n

.control
ac dec 20 1e5 4e9

let vground_v = v(vgx)
let vground_i = i(vsense)
source $ROOT/benches/measure/vground.control
.endc

.end

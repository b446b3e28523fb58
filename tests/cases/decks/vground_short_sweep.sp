virtual-ground impedance with a sweep that ends below 2 MHz
* ==============================================================================
* vground_short_sweep.sp  sweep ends before the second point
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* The 0.5 MHz point is measured, the 2 MHz one is not, so the run fails.
* expect  failure

* ------------------------------------------------------------------------------
* Probe and load
* ------------------------------------------------------------------------------

izvg    0       vg      dc 0 ac 1
vsense  vg      vgi     dc 0
rdut    vgi     0       10
cdut    vgi     0       15.915494n

.control
ac dec 20 1e5 1e6

let vground_v = v(vgi)
let vground_i = i(vsense)
source $ROOT/benches/measure/vground.control
.endc

.end

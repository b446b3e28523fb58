virtual-ground impedance with a sweep that ends below 3.2 GHz
* ==============================================================================
* vground_short_sweep.sp  sweep ends below the top of the band
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* The channel points are measured, the band above 0.8 GHz is not, so the run fails.
* expect  failure

* ------------------------------------------------------------------------------
* Probe and load
* ------------------------------------------------------------------------------

izvg    0       vg      dc 0 ac 1
vsense  vg      vgi     dc 0
rdut    vgi     0       10
cdut    vgi     0       15.915494n

.control
ac dec 20 1e5 1e9

let vground_v = v(vgi)
let vground_i = i(vsense)
source $ROOT/benches/measure/vground.control
.endc

.end

virtual-ground impedance known answer, 10 ohm with a 1 MHz corner
* ==============================================================================
* vground_rc.sp  virtual-ground impedance of 10 ohm parallel C
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* |Z| = 10/sqrt(1 + (f/1 MHz)^2), 0.5 MHz first.
* expect  z05               8.94427     0.05
* expect  z2                4.47214     0.05
* expect  vground_ohm       8.94427     0.05
* expect  vground_ohm       4.47214     0.05

* ------------------------------------------------------------------------------
* Probe and load
* ------------------------------------------------------------------------------

izvg    0       vg      dc 0 ac 1
vsense  vg      vgi     dc 0
rdut    vgi     0       10
cdut    vgi     0       15.915494n

.control
ac dec 20 1e5 1e7

let vground_v = v(vgi)
let vground_i = i(vsense)
source $ROOT/benches/measure/vground.control
.endc

.end

virtual-ground impedance known answer, 2 ohm and 0.2 nH in series with 10 ohm parallel C
* ==============================================================================
* vground_rc.sp  virtual-ground impedance of a series and a parallel branch
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* Z = 2 + j w 0.2n + 10/(1 + j f/1 MHz). In the channel the parallel branch
* dominates, above 0.8 GHz the series one, largest at 3.2 GHz.
* expect  vground_ohm_0p5mhz  10.7701     0.05
* expect  vground_ohm_2mhz    5.65508     0.05
* expect  vground_ohm_2flo    2.23685     0.02
* expect  vground_ohm_hf      4.48834     0.05

* ------------------------------------------------------------------------------
* Probe and load
* ------------------------------------------------------------------------------

izvg    0       vg      dc 0 ac 1
vsense  vg      vgi     dc 0
rser    vgi     vgl     2
lser    vgl     vgp     0.2n
rdut    vgp     0       10
cdut    vgp     0       15.915494n

.control
ac dec 200 1e5 4e9

let vground_v = v(vgi)
let vground_i = i(vsense)
source $ROOT/benches/measure/vground.control
.endc

.end

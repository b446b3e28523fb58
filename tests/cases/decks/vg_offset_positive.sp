virtual-ground offset known answer, positive
* ==============================================================================
* vg_offset_positive.sp  ramp averaging +3 mV in the window
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* ngspice's meas avg reads a ramp about 0.1 % low at this step, so the
* tolerance is 1 %.
* expect  vgavg             3e-3        0.03e-3
* expect  vg_offset_mv      3           0.03

* ------------------------------------------------------------------------------
* Virtual ground
* ------------------------------------------------------------------------------

* -20 mV until 355 ns, 1 mV from 356 ns, a ramp to 5 mV across the
* window, 50 mV after.
vvg     vg      0       pwl(0 -20m 355n -20m 356n 1m 360n 1m 380n 5m 381n 50m)

.control
tran 50p 400n

set offset_node = vg
set offset_from = 360n
set offset_to   = 380n
source $ROOT/benches/measure/vg_offset.control
.endc

.end

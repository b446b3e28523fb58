virtual-ground offset with a window past the end of the run
* ==============================================================================
* vg_offset_short_run.sp  run ends inside the window
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Virtual ground
* ------------------------------------------------------------------------------

* The run stops at 370 ns, inside the window.
* -20 mV until 355 ns, 1 mV from 356 ns, a ramp to 5 mV across the
* window, 50 mV after.
vvg     vg      0       pwl(0 -20m 355n -20m 356n 1m 360n 1m 380n 5m 381n 50m)

.control
tran 50p 370n

set offset_node = vg
set offset_from = 360n
set offset_to   = 380n
source $ROOT/benches/measure/vg_offset.control
.endc

.end

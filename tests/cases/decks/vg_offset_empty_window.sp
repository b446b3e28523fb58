virtual-ground offset with a window that ends before it starts
* ==============================================================================
* vg_offset_empty_window.sp  offset window given in the wrong order
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Virtual ground
* ------------------------------------------------------------------------------

* -20 mV until 355 ns, 1 mV from 356 ns, a ramp to 5 mV across the
* window, 50 mV after.
vvg     vg      0       pwl(0 -20m 355n -20m 356n 1m 360n 1m 380n 5m 381n 50m)

.control
tran 50p 400n

set offset_node = vg
set offset_from = 380n
set offset_to   = 360n
source $ROOT/benches/measure/vg_offset.control
.endc

.end

virtual-ground offset of a node that does not exist
* ==============================================================================
* vg_offset_missing.sp  offset node missing from the circuit
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Virtual ground
* ------------------------------------------------------------------------------

* The deck names vgx, which is not in the circuit.
* -20 mV until 355 ns, 1 mV from 356 ns, a ramp to 5 mV across the
* window, 50 mV after.
vvg     vg      0       pwl(0 -20m 355n -20m 356n 1m 360n 1m 380n 5m 381n 50m)

.control
tran 50p 400n

set offset_node = vgx
set offset_from = 360n
set offset_to   = 380n
source $ROOT/benches/measure/vg_offset.control
.endc

.end

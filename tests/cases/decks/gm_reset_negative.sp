Gm reset known answer, negative error
* ==============================================================================
* gm_reset_negative.sp  error from -20 mV, settled
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* The error is below the level and reaches 5 mV at 607.5 ns.
* expect  gm_reset_start_mv     20      0.01
* expect  gm_reset_settled      1       0
* expect  gm_reset_settle_ns    1.5     0.02

* ------------------------------------------------------------------------------
* Gate node
* ------------------------------------------------------------------------------

vg      g       0       pwl(0 0.5 600n 0.5 605n 0.48 606n 0.48 608n 0.5 612n 0.5)

.control
tran 10p 612n

set gm_reset_node     = g
set gm_reset_ref_time = 354.5n
set gm_reset_before   = 605n
set gm_reset_edge     = 606n
set gm_reset_stop     = 609.9n
set gm_reset_band     = 5m
source $ROOT/benches/measure/gm_reset.control
.endc

.end

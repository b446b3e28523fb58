Gm reset known answer, not settled
* ==============================================================================
* gm_reset_unsettled.sp  error ends at 10 mV
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  gm_reset_start_mv     20      0.01
* expect  gm_reset_end_mv       10      0.01
* expect  gm_reset_settled      0       0

* ------------------------------------------------------------------------------
* Gate node
* ------------------------------------------------------------------------------

vg      g       0       pwl(0 0.5 600n 0.5 605n 0.52 606n 0.52 609.9n 0.51 612n 0.51)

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

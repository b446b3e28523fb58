Gm reset refuses a short run
* ==============================================================================
* gm_reset_short_run.sp  run ends before the step
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Gate node
* ------------------------------------------------------------------------------

vg      g       0       pwl(0 0.5 600n 0.5 605n 0.52 606n 0.52 608n 0.5 612n 0.5)

.control
tran 10p 608n

set gm_reset_node     = g
set gm_reset_ref_time = 354.5n
set gm_reset_before   = 605n
set gm_reset_edge     = 606n
set gm_reset_stop     = 609.9n
set gm_reset_band     = 5m
source $ROOT/benches/measure/gm_reset.control
.endc

.end

Gm reset known answer, settled
* ==============================================================================
* gm_reset_settled.sp  error falls from 20 mV to 0 in 2 ns
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* The error reaches 5 mV at 607.5 ns, 1.5 ns after the edge.
* expect  gm_reset_start_mv     20      0.01
* expect  gm_reset_end_mv       0       0.01
* expect  gm_reset_settled      1       0
* expect  gm_reset_settle_ns    1.5     0.02

* ------------------------------------------------------------------------------
* Gate node
* ------------------------------------------------------------------------------

vg      g       0       pwl(0 0.5 600n 0.5 605n 0.52 606n 0.52 608n 0.5 612n 0.5)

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

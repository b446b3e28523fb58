Gm reset known answer, overshoot
* ==============================================================================
* gm_reset_overshoot.sp  error swings past the level and back
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* The error swings to -8 mV at 607 ns and leaves the band for the last time
* at 607 + 1.5 * 3 / 8 = 607.5625 ns.
* expect  gm_reset_settled      1       0
* expect  gm_reset_settle_ns    1.5625  0.02

* ------------------------------------------------------------------------------
* Gate node
* ------------------------------------------------------------------------------

vg      g       0       pwl(0 0.5 600n 0.5 605n 0.52 606n 0.52 607n 0.492 608.5n 0.5 612n 0.5)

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

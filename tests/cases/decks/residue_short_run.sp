auto-zero residue read after the end of the run
* ==============================================================================
* residue_short_run.sp  run ends inside the auto-zero
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------

bout    out     0       v = 0.12 + (time < 400n ? 0 : time < 440n ? 0.4*(time-400n)/40n : time < 480n ? 0.4 : 0.4*exp(-(time-480n)/25n))
vvg     vg      0       0

.control
tran 0.1n 550n

set residue_plus      = out
set residue_minus     = vg
set residue_ref_time  = 350n
set residue_hold_time = 470n
set residue_end_time  = 605n
source $ROOT/benches/measure/residue.control
.endc

.end

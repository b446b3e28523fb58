auto-zero residue known answer, negative hold and overshoot
* ==============================================================================
* residue_negative.sp  bank falls 300 mV, auto-zero overshoots
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* The bank falls from 200 mV to -100 mV, and auto-zero ends 3 mV above the
* reference, 1 % of the held swing with the other sign. The residue reads as
* a magnitude.
* expect  residue_pct       1.0         0.01

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------

bout    out     0       v = 0.2 + (time < 400n ? 0 : time < 440n ? -0.3*(time-400n)/40n : time < 480n ? -0.3 : time < 520n ? -0.3 + 0.303*(time-480n)/40n : 0.003)
vvg     vg      0       0

.control
tran 0.1n 650n

set residue_plus      = out
set residue_minus     = vg
set residue_ref_time  = 350n
set residue_hold_time = 470n
set residue_end_time  = 605n
source $ROOT/benches/measure/residue.control
.endc

.end

auto-zero residue known answer, exponential decay
* ==============================================================================
* residue_decay.sp  bank decays from 400 mV with 25 ns
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* The bank holds 400 mV over its 100 mV reference, and auto-zero from
* 480 ns lets it decay with 25 ns, so 0.674 % remains 125 ns later. The
* virtual ground stands at 20 mV throughout, which the bank voltage must
* not count.
* expect  residue_pct       0.673795    0.005

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------

bout    out     0       v = 0.12 + (time < 400n ? 0 : time < 440n ? 0.4*(time-400n)/40n : time < 480n ? 0.4 : 0.4*exp(-(time-480n)/25n))
vvg     vg      0       20m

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

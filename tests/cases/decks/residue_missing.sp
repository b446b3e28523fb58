auto-zero residue with a probe on a node that does not exist
* ==============================================================================
* residue_missing.sp  residue probe on a missing node
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------

* The deck probes outx, which is not in the circuit.
bout    out     0       v = 0.12 + (time < 400n ? 0 : time < 440n ? 0.4*(time-400n)/40n : time < 480n ? 0.4 : 0.4*exp(-(time-480n)/25n))
vvg     vg      0       0

.control
tran 0.1n 650n

set residue_plus      = outx
set residue_minus     = vg
set residue_ref_time  = 350n
set residue_hold_time = 470n
set residue_end_time  = 605n
source $ROOT/benches/measure/residue.control
.endc

.end

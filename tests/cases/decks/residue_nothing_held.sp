auto-zero residue with no charge on the bank
* ==============================================================================
* residue_nothing_held.sp  bank never leaves its reference
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* A bench that puts no charge on the bank would read any residue as small,
* so the run fails.
* expect  failure

* ------------------------------------------------------------------------------
* Bank
* ------------------------------------------------------------------------------

vout    out     0       0.12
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

supply current with a window past the end of the run
* ==============================================================================
* idd_short_run.sp  run ends inside the supply current window
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Supply and load
* ------------------------------------------------------------------------------

* The run stops at 1.8 us, inside the window.
vvdd    vdd     0       1.2
rload   vdd     0       1meg

.options method=gear reltol=1e-4
.tran 1n 1.8u

.control
run

set idd_source = vvdd
set idd_from   = 1.5u
set idd_to     = 2u
source $ROOT/benches/measure/idd.control
.endc

.end

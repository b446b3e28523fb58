supply current of a source that does not exist
* ==============================================================================
* idd_missing.sp  supply source missing from the circuit
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Supply and load
* ------------------------------------------------------------------------------

* The deck names vsupply, which is not in the circuit.
vvdd    vdd     0       1.2
rload   vdd     0       1meg

.options method=gear reltol=1e-4
.tran 1n 2u

.control
run

set idd_source = vsupply
set idd_from   = 1.5u
set idd_to     = 2u
source $ROOT/benches/measure/idd.control
.endc

.end

supply current known answer, 1.2 V across 1 Mohm
* ==============================================================================
* idd_resistor.sp  supply current of a resistor load
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* 1.2 uA drawn from the supply in the window. The source's own current is
* negative.
* expect  idd_avg           -1.2e-6     0.005e-6
* expect  idd_ua            1.2         0.005

* ------------------------------------------------------------------------------
* Supply and load
* ------------------------------------------------------------------------------

* An extra 100 uA flows until 1.4 us, before the window.
vvdd    vdd     0       1.2
rload   vdd     0       1meg
iextra  vdd     0       pwl(0 100u 1.4u 100u 1.41u 0)

.options method=gear reltol=1e-4
.tran 1n 2u

.control
run

set idd_source = vvdd
set idd_from   = 1.5u
set idd_to     = 2u
source $ROOT/benches/measure/idd.control
.endc

.end

phase margin of a loop whose gain never reaches 1
* ==============================================================================
* phase_margin_low_gain.sp  loop gain below 1 at every frequency
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  failure

* ------------------------------------------------------------------------------
* Ideal loop
* ------------------------------------------------------------------------------

* Loop gain 0.5 at DC, poles at 1 kHz and 1 MHz: no crossover to measure.
ea1     na1     0       fwda    0       -1
ra1     na1     na2     1k
ca1     na2     0       1.5915494e-07
ea2     na3     0       na2     0       1
ra2     na3     na4     1k
ca2     na4     0       1.5915494e-10
ea3     outa    0       na4     0       1
routa   outa    reta    1k
rina    fwda    0       1k
vinja   fwda    reta    dc 0 ac 0
iinja   0       fwda    dc 0 ac 0

.control

alter vinja acmag = 1
ac dec 40 1e4 1e10
alter vinja acmag = 0

alter iinja acmag = 1
ac dec 40 1e4 1e10
alter iinja acmag = 0

let loop_vforward = ac1.v(fwda)
let loop_vreturn  = ac1.v(reta)
let loop_iinject  = ac2.i(vinja)
set loop_case     = low_gain
source $ROOT/benches/measure/phase_margin.control
.endc

.end

phase margin known answer, 60 then 45 degrees
* ==============================================================================
* phase_margin_60_45.sp  phase margin, 60 then 45 degrees
* ==============================================================================

* ------------------------------------------------------------------------------
* Expected figures
* ------------------------------------------------------------------------------

* expect  fc                800000      8000
* expect  phase_margin_deg  60.0000     0.3
* expect  fc                1.3e6       13000
* expect  phase_margin_deg  45.0000     0.3

* ------------------------------------------------------------------------------
* Two ideal loops
* ------------------------------------------------------------------------------

* Loop gain T = A Rin/(Rin + Rout) with two real poles, A inverting. The
* margin is 180 - atan(fc/1 kHz) - atan(fc/p2) at the crossover fc, which
* lies between points of the sweep. Rin = Rout makes Tv = A + 1 and
* Ti = 2(1 + A), so both runs count.

* Loop a: poles at 1 kHz and 1.38165 MHz, DC loop gain 924.429
ea1     na1     0       fwda    0       -1848.858
ra1     na1     na2     1k
ca1     na2     0       1.5915494e-07
ea2     na3     0       na2     0       1
ra2     na3     na4     1k
ca2     na4     0       1.15192e-10
ea3     outa    0       na4     0       1
routa   outa    reta    1k
rina    fwda    0       1k
vinja   fwda    reta    dc 0 ac 0
iinja   0       fwda    dc 0 ac 0

* Loop b: poles at 1 kHz and 1.298 MHz, DC loop gain 1839.89
eb1     nb1     0       fwdb    0       -3679.788
rb1     nb1     nb2     1k
cb1     nb2     0       1.5915494e-07
eb2     nb3     0       nb2     0       1
rb2     nb3     nb4     1k
cb2     nb4     0       1.2261537e-10
eb3     outb    0       nb4     0       1
routb   outb    retb    1k
rinb    fwdb    0       1k
vinjb   fwdb    retb    dc 0 ac 0
iinjb   0       fwdb    dc 0 ac 0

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
set loop_case     = margin60
source $ROOT/benches/measure/phase_margin.control

alter vinjb acmag = 1
ac dec 40 1e4 1e10
alter vinjb acmag = 0

alter iinjb acmag = 1
ac dec 40 1e4 1e10
alter iinjb acmag = 0

let loop_vforward = ac3.v(fwdb)
let loop_vreturn  = ac3.v(retb)
let loop_iinject  = ac4.i(vinjb)
set loop_case     = margin45
source $ROOT/benches/measure/phase_margin.control
.endc

.end

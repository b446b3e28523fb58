sequencer_cosim_check
* ==============================================================================
* sequencer_cosim_check.sp  wake-up of the cosimulated sequencer
* ==============================================================================

.include $ROOT/spice/sequencer_cosim.spice

.param vdd = 1.2

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vvdd    vdd      0  {vdd}
vrst    rst_n    0  {vdd}
ven     en       0  pwl(0 0  20n 0  20.05n {vdd})

* 256 MHz clock with 50 ps edges through 10 ohm
vclock  clock_source  0  pulse(0 {vdd} 1n 50p 50p 1.90312n 3.90625n)
rclock  clock_source  clk  10

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

xsequencer clk rst_n en
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5
+ gcode0 gcode1 gcode2 gcode3 gcode4 gcode5
+ loen_a loen_b ncen_a ncen_b az_a az_b grst aen sample bank ready vdd 0 sequencer_cosim

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.save v(en) v(aen) v(az_a) v(loen_a) v(ncen_a) v(ready)
.tran 10p 1.2u

* Power-down state before EN, where an unknown would read vdd/2
.meas tran az_a_down_v     find v(az_a)   at=10n
.meas tran aen_down_v      find v(aen)    at=10n

* Times after the EN edge
.meas tran en_s            when v(en)={vdd/2}     rise=1
.meas tran aen_s           when v(aen)={vdd/2}    rise=1
.meas tran az_a_fall_s     when v(az_a)={vdd/2}   fall=1
.meas tran loen_a_s        when v(loen_a)={vdd/2} rise=1
.meas tran ncen_a_s        when v(ncen_a)={vdd/2} rise=1
.meas tran ready_s         when v(ready)={vdd/2}  rise=1
.meas tran aen_ns          param='(aen_s - en_s) * 1e9'
.meas tran first_window_ns param='(az_a_fall_s - en_s) * 1e9'
.meas tran loen_a_ns       param='(loen_a_s - en_s) * 1e9'
.meas tran ready_ns        param='(ready_s - en_s) * 1e9'

* The NC LO follows one step later, after the Gm reset
.meas tran ncen_lag_ns     param='(ncen_a_s - loen_a_s) * 1e9'

.end

lo_driver_edge
* ==============================================================================
* lo_driver_edge  LO driver edges and power into the mixer
* ==============================================================================

* ------------------------------------------------------------------------------
* Driver and its real load
* ------------------------------------------------------------------------------

.param tlo   = '1 / 403.5e6'
.param tedge = 30p

vdd    vdd   0  {vdd}
vddn   vddn  0  {vdd}
vddl   vddl  0  {vdd}
vlo    lo    0  pulse(0 {vdd} 0.2n {tedge} {tedge} {tlo/4 - tedge} {tlo})
vbank  bank  0  {vdd}

xdrv lo bank out vdd 0 lo_driver

* The driver owns LOA0, the other mixer gates sit low.
xcore 0 0 vddl vddl vddl vddl vddl vddl out 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 rf_core

* A second driver owns LOA0 of the NC mixer.
xdrvn lo bank outn vddn 0 lo_driver
xnc   0 0 outn 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 nc_mixer

.tran 2p '10 * tlo'

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.meas tran trise  trig v(out) val='0.2 * vdd' rise=6 targ v(out) val='0.8 * vdd' rise=6
.meas tran tfall  trig v(out) val='0.8 * vdd' fall=6 targ v(out) val='0.2 * vdd' fall=6
.meas tran tdr    trig v(lo)  val='0.5 * vdd' rise=6 targ v(out) val='0.5 * vdd' rise=6
.meas tran tdf    trig v(lo)  val='0.5 * vdd' fall=6 targ v(out) val='0.5 * vdd' fall=6
.meas tran iavg   avg  i(vdd) from='5 * tlo' to='9 * tlo'
.meas tran trisen trig v(outn) val='0.2 * vdd' rise=6 targ v(outn) val='0.8 * vdd' rise=6
.meas tran iavgn  avg  i(vddn) from='5 * tlo' to='9 * tlo'

.meas tran lo_rise_ps     param='trise * 1e12'
.meas tran lo_fall_ps     param='tfall * 1e12'
.meas tran lo_delay_r_ps  param='tdr * 1e12'
.meas tran lo_delay_f_ps  param='tdf * 1e12'
.meas tran lo_power_uw    param='-iavg * vdd * 1e6'
.meas tran lo_nc_rise_ps  param='trisen * 1e12'
.meas tran lo_nc_power_uw param='-iavgn * vdd * 1e6'

.end

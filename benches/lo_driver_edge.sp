lo_driver_edge
* ==============================================================================
* lo_driver_edge  LO driver edges and power into the mixers
* ==============================================================================

* ------------------------------------------------------------------------------
* Drivers and their real loads
* ------------------------------------------------------------------------------

.param tlo   = '1 / 403.5e6'
.param tedge = 30p

vdd    vdd   0  {vdd}
vddn   vddn  0  {vdd}
vddl   vddl  0  {vdd}
vlo    lo    0  pulse(0 {vdd} 0.2n {tedge} {tedge} {tlo/4 - tedge} {tlo})
vbank  bank  0  {vdd}
ven    en    0  {vdd}

* The signal driver owns LOA0, the other mixer gates sit low.
xdrv  lo bank en out vdd 0 lo_driver
xcore 0 0 vddl vddl vddl vddl vddl vddl out 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 rf_core

* The NC driver owns LOA0 of the NC mixer.
xdrvn lo bank en outn vddn 0 lo_driver_nc
xnc   0 0 outn 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 nc_mixer

* The reservoirs settle within about six LO periods, so the figures are read
* from the twelfth period on.
.tran 2p '16 * tlo'

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.meas tran trise  trig v(out)  val='0.2 * vdd' rise=12 targ v(out)  val='0.8 * vdd' rise=12
.meas tran tfall  trig v(out)  val='0.8 * vdd' fall=12 targ v(out)  val='0.2 * vdd' fall=12
.meas tran tdr    trig v(lo)   val='0.5 * vdd' rise=12 targ v(out)  val='0.5 * vdd' rise=12
.meas tran tdf    trig v(lo)   val='0.5 * vdd' fall=12 targ v(out)  val='0.5 * vdd' fall=12
.meas tran iavg   avg  i(vdd)  from='12 * tlo' to='16 * tlo'
.meas tran vrmin  min  v(xdrv.vddl)  from='12 * tlo' to='16 * tlo'
.meas tran vrmax  max  v(xdrv.vddl)  from='12 * tlo' to='16 * tlo'
.meas tran trisen trig v(outn) val='0.2 * vdd' rise=12 targ v(outn) val='0.8 * vdd' rise=12
.meas tran tfalln trig v(outn) val='0.8 * vdd' fall=12 targ v(outn) val='0.2 * vdd' fall=12
.meas tran tdrn   trig v(lo)   val='0.5 * vdd' rise=12 targ v(outn) val='0.5 * vdd' rise=12
.meas tran tdfn   trig v(lo)   val='0.5 * vdd' fall=12 targ v(outn) val='0.5 * vdd' fall=12
.meas tran iavgn  avg  i(vddn) from='12 * tlo' to='16 * tlo'
.meas tran vrminn min  v(xdrvn.vddl) from='12 * tlo' to='16 * tlo'
.meas tran vrmaxn max  v(xdrvn.vddl) from='12 * tlo' to='16 * tlo'

.meas tran lo_rise_ps        param='trise * 1e12'
.meas tran lo_fall_ps        param='tfall * 1e12'
.meas tran lo_delay_r_ps     param='tdr * 1e12'
.meas tran lo_delay_f_ps     param='tdf * 1e12'
.meas tran lo_power_uw       param='-iavg * vdd * 1e6'
.meas tran lo_rail_drop_mv   param='(vdd - vrmin) * 1e3'
.meas tran lo_rail_ripple_mv param='(vrmax - vrmin) * 1e3'
.meas tran lo_nc_rise_ps     param='trisen * 1e12'
.meas tran lo_nc_fall_ps     param='tfalln * 1e12'
.meas tran lo_nc_delay_r_ps  param='tdrn * 1e12'
.meas tran lo_nc_delay_f_ps  param='tdfn * 1e12'
.meas tran lo_nc_power_uw    param='-iavgn * vdd * 1e6'
.meas tran lo_nc_rail_drop_mv   param='(vdd - vrminn) * 1e3'
.meas tran lo_nc_rail_ripple_mv param='(vrmaxn - vrminn) * 1e3'

.end

code_driver_skew
* ==============================================================================
* code_driver_skew  bit-to-bit skew of both code drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Drivers and their real loads
* ------------------------------------------------------------------------------

.param tstep = 2n
.param tedge = 50p

vdd   vdd  0  {vdd}
ven   en   0  {vdd}
vrst  rst  0  0
vt0   t0   0  {vdd}
vt1   t1   0  {vdd}
vt2   t2   0  0

* All bits rise together, then fall together.
vd    d    0  pwl(0 0 {tstep} 0 {tstep+tedge} {vdd} {2*tstep} {vdd} {2*tstep+tedge} 0)

xrc d d d d d d en rq0 rq1 rq2 rq3 rq4 rq5 rqb0 rqb1 rqb2 rqb3 rqb4 rqb5 vdd 0 code_driver
xgc d d d d d d en gq0 gq1 gq2 gq3 gq4 gq5 gqb0 gqb1 gqb2 gqb3 gqb4 gqb5 vdd 0 code_driver

* R DAC of both sides, mixer idle
xcore 0 0 rq0 rq1 rq2 rq3 rq4 rq5 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 rf_core

* Both Gm DACs
xgmp 0 0 gq0 gq1 gq2 gq3 gq4 gq5 gqb0 gqb1 gqb2 gqb3 gqb4 gqb5 t0 t1 t2 rst en vdd 0 gm_dac
xgmn 0 0 gq0 gq1 gq2 gq3 gq4 gq5 gqb0 gqb1 gqb2 gqb3 gqb4 gqb5 t0 t1 t2 rst en vdd 0 gm_dac

.tran 2p '3 * tstep'

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.meas tran trq0r      trig v(d) val='0.5 * vdd' rise=1 targ v(rq0) val='0.5 * vdd' rise=1
.meas tran trq1r      trig v(d) val='0.5 * vdd' rise=1 targ v(rq1) val='0.5 * vdd' rise=1
.meas tran trq2r      trig v(d) val='0.5 * vdd' rise=1 targ v(rq2) val='0.5 * vdd' rise=1
.meas tran trq3r      trig v(d) val='0.5 * vdd' rise=1 targ v(rq3) val='0.5 * vdd' rise=1
.meas tran trq4r      trig v(d) val='0.5 * vdd' rise=1 targ v(rq4) val='0.5 * vdd' rise=1
.meas tran trq5r      trig v(d) val='0.5 * vdd' rise=1 targ v(rq5) val='0.5 * vdd' rise=1
.meas tran trq0f      trig v(d) val='0.5 * vdd' fall=1 targ v(rq0) val='0.5 * vdd' fall=1
.meas tran trq1f      trig v(d) val='0.5 * vdd' fall=1 targ v(rq1) val='0.5 * vdd' fall=1
.meas tran trq2f      trig v(d) val='0.5 * vdd' fall=1 targ v(rq2) val='0.5 * vdd' fall=1
.meas tran trq3f      trig v(d) val='0.5 * vdd' fall=1 targ v(rq3) val='0.5 * vdd' fall=1
.meas tran trq4f      trig v(d) val='0.5 * vdd' fall=1 targ v(rq4) val='0.5 * vdd' fall=1
.meas tran trq5f      trig v(d) val='0.5 * vdd' fall=1 targ v(rq5) val='0.5 * vdd' fall=1
.meas tran tgq0r      trig v(d) val='0.5 * vdd' rise=1 targ v(gq0) val='0.5 * vdd' rise=1
.meas tran tgq1r      trig v(d) val='0.5 * vdd' rise=1 targ v(gq1) val='0.5 * vdd' rise=1
.meas tran tgq2r      trig v(d) val='0.5 * vdd' rise=1 targ v(gq2) val='0.5 * vdd' rise=1
.meas tran tgq3r      trig v(d) val='0.5 * vdd' rise=1 targ v(gq3) val='0.5 * vdd' rise=1
.meas tran tgq4r      trig v(d) val='0.5 * vdd' rise=1 targ v(gq4) val='0.5 * vdd' rise=1
.meas tran tgq5r      trig v(d) val='0.5 * vdd' rise=1 targ v(gq5) val='0.5 * vdd' rise=1
.meas tran tgq0f      trig v(d) val='0.5 * vdd' fall=1 targ v(gq0) val='0.5 * vdd' fall=1
.meas tran tgq1f      trig v(d) val='0.5 * vdd' fall=1 targ v(gq1) val='0.5 * vdd' fall=1
.meas tran tgq2f      trig v(d) val='0.5 * vdd' fall=1 targ v(gq2) val='0.5 * vdd' fall=1
.meas tran tgq3f      trig v(d) val='0.5 * vdd' fall=1 targ v(gq3) val='0.5 * vdd' fall=1
.meas tran tgq4f      trig v(d) val='0.5 * vdd' fall=1 targ v(gq4) val='0.5 * vdd' fall=1
.meas tran tgq5f      trig v(d) val='0.5 * vdd' fall=1 targ v(gq5) val='0.5 * vdd' fall=1
.meas tran tgqb0r     trig v(d) val='0.5 * vdd' rise=1 targ v(gqb0) val='0.5 * vdd' fall=1
.meas tran tgqb1r     trig v(d) val='0.5 * vdd' rise=1 targ v(gqb1) val='0.5 * vdd' fall=1
.meas tran tgqb2r     trig v(d) val='0.5 * vdd' rise=1 targ v(gqb2) val='0.5 * vdd' fall=1
.meas tran tgqb3r     trig v(d) val='0.5 * vdd' rise=1 targ v(gqb3) val='0.5 * vdd' fall=1
.meas tran tgqb4r     trig v(d) val='0.5 * vdd' rise=1 targ v(gqb4) val='0.5 * vdd' fall=1
.meas tran tgqb5r     trig v(d) val='0.5 * vdd' rise=1 targ v(gqb5) val='0.5 * vdd' fall=1
.meas tran tgqb0f     trig v(d) val='0.5 * vdd' fall=1 targ v(gqb0) val='0.5 * vdd' rise=1
.meas tran tgqb1f     trig v(d) val='0.5 * vdd' fall=1 targ v(gqb1) val='0.5 * vdd' rise=1
.meas tran tgqb2f     trig v(d) val='0.5 * vdd' fall=1 targ v(gqb2) val='0.5 * vdd' rise=1
.meas tran tgqb3f     trig v(d) val='0.5 * vdd' fall=1 targ v(gqb3) val='0.5 * vdd' rise=1
.meas tran tgqb4f     trig v(d) val='0.5 * vdd' fall=1 targ v(gqb4) val='0.5 * vdd' rise=1
.meas tran tgqb5f     trig v(d) val='0.5 * vdd' fall=1 targ v(gqb5) val='0.5 * vdd' rise=1

.meas tran skrqr param='max(max(max(max(max(trq0r, trq1r), trq2r), trq3r), trq4r), trq5r) - min(min(min(min(min(trq0r, trq1r), trq2r), trq3r), trq4r), trq5r)'
.meas tran skrqf param='max(max(max(max(max(trq0f, trq1f), trq2f), trq3f), trq4f), trq5f) - min(min(min(min(min(trq0f, trq1f), trq2f), trq3f), trq4f), trq5f)'
.meas tran skgqr param='max(max(max(max(max(tgq0r, tgq1r), tgq2r), tgq3r), tgq4r), tgq5r) - min(min(min(min(min(tgq0r, tgq1r), tgq2r), tgq3r), tgq4r), tgq5r)'
.meas tran skgqf param='max(max(max(max(max(tgq0f, tgq1f), tgq2f), tgq3f), tgq4f), tgq5f) - min(min(min(min(min(tgq0f, tgq1f), tgq2f), tgq3f), tgq4f), tgq5f)'
.meas tran skgqbr param='max(max(max(max(max(tgqb0r, tgqb1r), tgqb2r), tgqb3r), tgqb4r), tgqb5r) - min(min(min(min(min(tgqb0r, tgqb1r), tgqb2r), tgqb3r), tgqb4r), tgqb5r)'
.meas tran skgqbf param='max(max(max(max(max(tgqb0f, tgqb1f), tgqb2f), tgqb3f), tgqb4f), tgqb5f) - min(min(min(min(min(tgqb0f, tgqb1f), tgqb2f), tgqb3f), tgqb4f), tgqb5f)'

.meas tran code_skew_ps    param='(max(max(max(max(max(skrqr, skrqf), skgqr), skgqf), skgqbr), skgqbf)) * 1e12'
.meas tran code_delay_ps   param='(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(trq0r, trq1r), trq2r), trq3r), trq4r), trq5r), trq0f), trq1f), trq2f), trq3f), trq4f), trq5f), tgq0r), tgq1r), tgq2r), tgq3r), tgq4r), tgq5r), tgq0f), tgq1f), tgq2f), tgq3f), tgq4f), tgq5f), tgqb0r), tgqb1r), tgqb2r), tgqb3r), tgqb4r), tgqb5r), tgqb0f), tgqb1f), tgqb2f), tgqb3f), tgqb4f), tgqb5f)) * 1e12'

.end

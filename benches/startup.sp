integrator start-up and first auto-zero
* ==============================================================================
* startup.sp  integrator from power-up through its first auto-zero
* ==============================================================================

.param ten   = 5n
.param taz   = 355n
.param tedge = 100p

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* EN rises at ten. AZ is held until taz, longer than the sequencer's 150 ns,
* so that a slow settling is measured and not cut off by the window. The mixer
* switch stays on, since its node sits at the other integrators' virtual ground.
vvdd  vdd  0  {vdd}
ven   en   0  pwl(0 0 {ten} 0 {ten+tedge} {vdd})
vaz   az   0  pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0)
vlo   lo   0  {vdd}
vrb   rb   0  0

* ------------------------------------------------------------------------------
* Source path: 50 ohm, rf_core at a fixed code, mixer phase 0 on
* ------------------------------------------------------------------------------

* All six R DAC bits follow rb, so the code is 0 or 63. The other seven
* virtual grounds stand at VSS, as held by their own integrators.
rsrcp  rinp  0     50
rsrcn  rinn  0     50
xcore  rinp rinn rb rb rb rb rb rb lo 0 0 0 0 0 0 0
+      vg 0 0 0 0 0 0 0 0 rf_core

* ------------------------------------------------------------------------------
* Integrator and its load
* ------------------------------------------------------------------------------

xdut   vg    out   az  en  vdd  0  integrator
cload  out   0     6p

* Internal nodes start discharged, as after the supply comes up. That settles
* slower than a start from the leakage levels of a long power-down.
.ic v(out)=0 v(xdut.x)=0 v(xdut.n1)=0 v(xdut.n2)=0 v(xdut.vdda)=0 v(xdut.vssa)=0

* ------------------------------------------------------------------------------
* gm_dac
* ------------------------------------------------------------------------------

* Place for the Gm DAC instance, from power-up with RST high, once the cell
* exists; its common gate and drain nodes then join the settle_ns figure.

.control
option reltol=1e-4 method=gear
tran 50p 400n
let tref = 354.5e-9
meas tran outref find v(out)    at=tref
meas tran xref   find v(xdut.x) at=tref
let dout = abs(v(out) - outref)
let dx   = abs(v(xdut.x) - xref)

* The last time each node leaves the 5 mV band before the reference.
meas tran tout when dout=5m cross=last from=0 to=tref
meas tran tx   when dx=5m   cross=last from=0 to=tref
let settle = (max(tout, tx) - 5e-9)*1e9
echo settle_ns = $&settle

* Virtual-ground offset, 5 ns to 25 ns after AZ falls.
meas tran vgavg avg v(vg) from=360n to=380n
let vgoff = abs(vgavg)*1e3
let vgsigned = vgavg*1e3
echo vg_offset_mv = $&vgoff
echo signed virtual-ground offset $&vgsigned mV
.endc

.end

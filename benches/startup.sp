integrator and gm_dac start-up and first auto-zero
* ==============================================================================
* startup.sp  integrator and Gm DAC from power-up through auto-zero
* ==============================================================================

.param ten   = 5n
.param taz   = 355n
.param tedge = 100p
.param tint  = 385n
.param thold = 480n
.param tend  = 605n

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* EN rises at ten. AZ is held until taz, longer than the sequencer's 150 ns,
* so that a slow settling is measured and not cut off by the window. After
* one integration and hold, a second auto-zero of 32 steps runs to tend. The mixer
* switch stays on, since its node sits at the other integrators' virtual ground.
vvdd  vdd  0  {vdd}
ven   en   0  pwl(0 0 {ten} 0 {ten+tedge} {vdd})
vaz   az   0  pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0 {thold} 0 {thold+tedge} {vdd} {tend} {vdd} {tend+tedge} 0)
vlo   lo   0  {vdd}
vrb   rb   0  0

* ------------------------------------------------------------------------------
* Source path: 50 ohm, rf_core at a fixed code, mixer phase 0 on
* ------------------------------------------------------------------------------

* All six R DAC bits follow rb, so the code is 0 or 63. The other seven
* virtual grounds stand at VSS, as held by their own integrators.
rsrcp  rinp  kick  50
vkick  kick  0     pwl(0 0 {tkick} 0 {tkick+tedge} 10m)
rsrcn  rinn  0     50
xcore  rinp rinn rb rb rb rb rb rb lo 0 0 0 0 0 0 0
+      vg 0 0 0 0 0 0 0 0 rf_core

* ------------------------------------------------------------------------------
* Integrator and its load
* ------------------------------------------------------------------------------

xdut   vg    out   az  en  vdd  0  integrator
cload  out   0     6p

* 80 pC into the virtual ground leaves about 320 mV on the bank to hold.
iint   0     vg    pwl(0 0 {tint} 0 {tint+1n} 2m {tint+40n} 2m {tint+41n} 0)

* Internal nodes start discharged, as after the supply comes up. That settles
* slower than a start from the leakage levels of a long power-down.
.ic v(out)=0 v(xdut.x)=0 v(xdut.n1)=0 v(xdut.n2)=0 v(xdut.vdda)=0 v(xdut.vssa)=0

* ------------------------------------------------------------------------------
* gm_dac with its NC mixer and NC integrator
* ------------------------------------------------------------------------------

* The Gm DAC senses the antenna node and is held in reset with AZ, as the
* sequencer holds GRST through the wake-up auto-zero, with its codes at 0,
* so only the reset turns its cells on. Trim at mid code.
*
* Then one window at full code follows, in which a 10 mV step on the antenna
* drives the cells' common drain away from the trip point, and a step-0
* reset of 3.9 ns must bring the gates back. The NC LO is off around that
* reset, as the sequencer holds it.
*
* While the NC integrator holds and auto-zeroes, its bank's NC LO is off and
* the other bank's LO takes the Gm current to that bank's virtual ground
* (VSS here), as in operation. With the LO left on, the Gm current after the
* antenna step shifted the NC virtual ground through the reset path.
.param tgw   = 360n
.param tkick = 450n
.param tgr   = 606n
.param tstep = 3.9n
vgb    gb    0  pwl(0 0 {tgw} 0 {tgw+tedge} {vdd} {tgr-tedge} {vdd} {tgr} 0)
vgbb   gbb   0  pwl(0 {vdd} {tgw} {vdd} {tgw+tedge} 0 {tgr-tedge} 0 {tgr} {vdd})
vgrst  grst  0  pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0 {tgr} 0 {tgr+tedge} {vdd} {tgr+tstep} {vdd} {tgr+tstep+tedge} 0)
vlon   lon   0  pwl(0 {vdd} {thold} {vdd} {thold+tedge} 0 {tgr+tstep+1n} 0 {tgr+tstep+1n+tedge} {vdd})
vlonb  lonb  0  pwl(0 0 {thold+2*tedge} 0 {thold+3*tedge} {vdd} {tgr-1n} {vdd} {tgr-1n+tedge} 0)
vt1    tmid  0  {vdd}
xgm    rinp  nout gb gb gb gb gb gb gbb gbb gbb gbb gbb gbb tmid tmid 0 grst en vdd 0 gm_dac
xncmix nout  0    lon 0 0 0 lonb 0 0 0
+      vgn 0 0 0 0 0 0 0 0 nc_mixer
xnc    vgn   outn  az  en  vdd  0  integrator_nc
cloadn outn  0     6p

* 20 pC into the NC virtual ground leaves about 80 mV to hold, a quarter of
* the main result, since the Gm path carries less current than the antenna
* path (integrator_nc-power note, section 2).
iintn  0     vgn   pwl(0 0 {tint} 0 {tint+1n} 0.5m {tint+40n} 0.5m {tint+41n} 0)
.ic v(outn)=0 v(xnc.x)=0 v(xnc.n1)=0 v(xnc.n2)=0 v(xnc.vdda)=0 v(xnc.vssa)=0
.ic v(xgm.g)=0 v(xgm.d)=0

.control
* trap and reltol 1e-3, as in the whole front-end benches. With the
* extracted core, gear had not finished after 16 min of CPU at tt and trap
* took 19 min, reading 105 ns and a 0.086 % residue against 97 ns and
* 0.085 % with gear on the schematic core.
option reltol=1e-3 method=trap
tran 50p 620n

* The last time each node leaves the 5 mV band before the reference, from
* the enable edge.
set settle_nodes    = ( out    xdut.x outn    xnc.x  xgm.g  xgm.d  )
set settle_refs     = ( outref xref   outnref xncref gref   dref   )
set settle_lasts    = ( tout   tx     toutn   txn    tg     td     )
set settle_ref_time = 354.5e-9
set settle_band     = 5m
set settle_start    = 5e-9
source $ROOT/benches/measure/settle.control

* Virtual-ground offset, 5 ns to 25 ns after AZ falls.
set offset_node = vg
set offset_from = 360n
set offset_to   = 380n
source $ROOT/benches/measure/vg_offset.control

* Bank charge left from the held result at the end of the second auto-zero,
* main and NC integrator.
set residue_plus      = out
set residue_minus     = vg
set residue_ref_time  = 354.5e-9
set residue_hold_time = 475e-9
set residue_end_time  = 604.5e-9
source $ROOT/benches/measure/residue.control

set residue_plus      = outn
set residue_minus     = vgn
set residue_ref_time  = 354.5e-9
set residue_hold_time = 475e-9
set residue_end_time  = 604.5e-9
source $ROOT/benches/measure/residue.control

* Gm gate reset in step 0, against the gates' level at the end of the
* wake-up reset.
set gm_reset_node     = xgm.g
set gm_reset_ref_time = 354.5n
set gm_reset_before   = 605n
set gm_reset_edge     = 606n
set gm_reset_stop     = 609.9n
set gm_reset_band     = 5m
source $ROOT/benches/measure/gm_reset.control
.endc

.end

NC integrator loop stability
* ==============================================================================
* stability_nc.sp  NC integrator loop gain, margin and virtual ground
* ==============================================================================

* Loop gain by Middlebrook's double injection (voltage and current, two AC runs
* per case, T = (Tv*Ti - 1)/(Tv + Ti + 2)). Integrate phase: the injection sits
* between VG and the plate of the level-shift capacitor CLS, whose 55 mohm model
* resistor is opened with alter. Auto-zero phase: AZ drives the switch MAZ
* directly, so alter sets its multiplier to 1e-6, and an identical switch
* outside the cell closes the loop through the injection point at the
* amplifier input X.
* A large inductor from OUT to X holds the amplifier at its trip point in DC
* while the auto-zero switch is open, as after a real auto-zero.

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vvdd  vdd  0  {vdd}
vvddi vddi 0  {vdd}
ven   en   0  {vdd}
vaz   az   0  0
vlo   lo   0  {vdd}

* ------------------------------------------------------------------------------
* Source path: Gm DAC at a fixed code through the NC mixer, phase 0 on
* ------------------------------------------------------------------------------

* All six Gm DAC bits follow gb, so the code is 0 or 63, at mid trim. The
* other seven NC virtual grounds stand at VSS. A large inductor from the
* cells' drain to their gates holds them at the trip point in DC, as the
* step-0 reset leaves them, and opens in AC.
rsrcp  rinp  0     50
vgb    gb    0     0
vgbb   gbb   0     {vdd}
vgrst  grst  0     0
xgm    rinp  nout  gb gb gb gb gb gb gbb gbb gbb gbb gbb gbb vdd vdd 0 grst en vdd 0 gm_dac
lgm    xgm.d xgm.g 1e6
xncmix nout  0     lo 0 0 0 0 0 0 0
+      vg 0 0 0 0 0 0 0 0 nc_mixer

* Impedance probe, and a DC path for VG, which the Gm DAC reaches only
* through Cc.
vsense vg    vgi   dc 0
izvg   0     vg    dc 0 ac 0
lvg    vg    0     1e6

* ------------------------------------------------------------------------------
* Integrator and its load
* ------------------------------------------------------------------------------

* The integrator has its own supply, so that its current excludes the Gm DAC's.
xdut   vgi   out   az  en  vddi 0  integrator_nc
cload  out   0     6p

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------

lbias  xdut.x       out   1e6
vinj   xdut.xcls.1  vgi   dc 0 ac 0
iinj   0            xdut.xcls.1  dc 0 ac 0
vrg    vrg          0     0
xrep   xr           vrg   out  0  sg13_lv_nmos w=10u l=0.5u ng=1
vinja  xdut.x       xr    dc 0 ac 0
iinja  0            xdut.x       dc 0 ac 0

.control
let vddv = @vvdd[dc]

* ----------------------------------------------------------------------
* integrate, Gm code 0
* ----------------------------------------------------------------------

alter vaz dc = 0
alter vgb dc = 0
alter vgbb dc = $&vddv
alter vrg dc = 0
alter @r.xdut.xcls.r1[resistance] = 1e12

alter vinj acmag = 1
ac dec 40 1e4 1e10
alter vinj acmag = 0

alter iinj acmag = 1
ac dec 40 1e4 1e10
alter iinj acmag = 0

* Phase margin from the two runs
let loop_vforward = ac1.v(xdut.xcls.1)
let loop_vreturn  = ac1.v(vgi)
let loop_iinject  = ac2.i(vinj)
set loop_case     = integrate_gm0
source $ROOT/benches/measure/phase_margin.control

* ----------------------------------------------------------------------
* integrate, Gm code 63
* ----------------------------------------------------------------------

alter vaz dc = 0
alter vgb dc = $&vddv
alter vgbb dc = 0
alter vrg dc = 0
alter @r.xdut.xcls.r1[resistance] = 1e12

alter vinj acmag = 1
ac dec 40 1e4 1e10
alter vinj acmag = 0

alter iinj acmag = 1
ac dec 40 1e4 1e10
alter iinj acmag = 0

* Phase margin from the two runs
let loop_vforward = ac3.v(xdut.xcls.1)
let loop_vreturn  = ac3.v(vgi)
let loop_iinject  = ac4.i(vinj)
set loop_case     = integrate_gm63
source $ROOT/benches/measure/phase_margin.control

* ----------------------------------------------------------------------
* autozero, Gm code 0
* ----------------------------------------------------------------------

alter vaz dc = $&vddv
alter vgb dc = 0
alter vgbb dc = $&vddv
alter vrg dc = $&vddv
alter @r.xdut.xcls.r1[resistance] = 0.055
alter @n.xdut.xmaz.nsg13_lv_nmos[mult] = 1e-6

* A switch left in the loop would read as a large margin, so stop here.
let mazm = @n.xdut.xmaz.nsg13_lv_nmos[mult]
if mazm > 1e-3
  echo error auto-zero switch MAZ still closes the loop
  quit 1
end

alter vinja acmag = 1
ac dec 40 1e4 1e10
alter vinja acmag = 0

alter iinja acmag = 1
ac dec 40 1e4 1e10
alter iinja acmag = 0

* Phase margin from the two runs
let loop_vforward = ac5.v(xdut.x)
let loop_vreturn  = ac5.v(xr)
let loop_iinject  = ac6.i(vinja)
set loop_case     = autozero_gm0
source $ROOT/benches/measure/phase_margin.control

* ----------------------------------------------------------------------
* autozero, Gm code 63
* ----------------------------------------------------------------------

alter vaz dc = $&vddv
alter vgb dc = $&vddv
alter vgbb dc = 0
alter vrg dc = $&vddv
alter @r.xdut.xcls.r1[resistance] = 0.055
alter @n.xdut.xmaz.nsg13_lv_nmos[mult] = 1e-6

* A switch left in the loop would read as a large margin, so stop here.
let mazm = @n.xdut.xmaz.nsg13_lv_nmos[mult]
if mazm > 1e-3
  echo error auto-zero switch MAZ still closes the loop
  quit 1
end

alter vinja acmag = 1
ac dec 40 1e4 1e10
alter vinja acmag = 0

alter iinja acmag = 1
ac dec 40 1e4 1e10
alter iinja acmag = 0

* Phase margin from the two runs
let loop_vforward = ac7.v(xdut.x)
let loop_vreturn  = ac7.v(xr)
let loop_iinject  = ac8.i(vinja)
set loop_case     = autozero_gm63
source $ROOT/benches/measure/phase_margin.control

* ----------------------------------------------------------------------
* Virtual-ground impedance, integrate phase, Gm code 63
* ----------------------------------------------------------------------

* |Z| of the integrator alone: VG voltage over the current into its pin.
alter vaz dc = 0
alter vgb dc = $&vddv
alter vgbb dc = 0
alter vrg dc = 0
alter @r.xdut.xcls.r1[resistance] = 0.055
alter @n.xdut.xmaz.nsg13_lv_nmos[mult] = 1
alter izvg acmag = 1
ac dec 40 1e5 4e9

* Impedance in the channel and at the LO harmonics
let vground_v = v(vgi)
let vground_i = i(vsense)
source $ROOT/benches/measure/vground.control

op
let idd = -i(vvddi)*1e3
echo supply current $&idd mA
.endc

.end

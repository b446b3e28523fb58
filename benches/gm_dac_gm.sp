gm_dac_gm
* ==============================================================================
* gm_dac_gm  Gm DAC transconductance per trim and code
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

.param flo   = 403.5e6
.param vamp  = 2m
.param trel  = 10n
.param tmeas = 14n
.param ncyc  = 4

vdd   vdd  0  {vdd}
ven   en   0  {vdd}
vrst  rst  0  pwl(0 {vdd} {trel} {vdd} {trel+0.1n} 0)

* Antenna drive after the reset opens, NC virtual ground at OUT.
vx    vx   0  dc 0 sin(0 {vamp} {flo} {trel+1n})
vout  out  0  dc 0 sin(0 0 {flo} {trel+1n})

vb0  b0  0  0
vb1  b1  0  0
vb2  b2  0  0
vb3  b3  0  0
vb4  b4  0  0
vb5  b5  0  0
vbb0 bb0 0  0
vbb1 bb1 0  0
vbb2 bb2 0  0
vbb3 bb3 0  0
vbb4 bb4 0  0
vbb5 bb5 0  0
vt0  t0  0  0
vt1  t1  0  0
vt2  t2  0  0

xdut vx out b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 t0 t1 t2 rst en vdd 0 gm_dac

* Reference copy of the coupling capacitor, to take it out of the output admittance.
* Its size must follow CC in the gm_dac schematic.
vref  ref  0  dc 0 sin(0 0 {flo} {trel+1n})
xcref ref  0  cap_cmim w=57.7u l=57.7u m=1

* NC mixer on its own, one switch on with 10 mV across it, for the load
* behind Cc.
vmix  mixp 0  0.01
xmix  mixp 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 nc_mixer

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control

* Gm is the 403.5 MHz current into OUT, held at 0 V, over the VX amplitude.
* Each run resets for 10 ns and measures four LO cycles from 14 ns.
let vddv = @vdd[dc]
let wlo  = 2 * pi * 403.5e6
let tst  = 11e-9
let tw   = 4 / 403.5e6
let amp  = 2e-3

* ------------------------------------------------------------------------------
* Gm against trim, full code
* ------------------------------------------------------------------------------

let code = 63
foreach k 0 1 2 3 4 5
  let bit = floor(code / 2^$k) - 2 * floor(code / 2^($k + 1))
  let vb  = bit * vddv
  let vbb = (1 - bit) * vddv
  alter vb$k  dc = $&vb
  alter vbb$k dc = $&vbb
end

foreach tr 0 1 2 3 4 5 6 7
  let trim = $tr
  foreach k 0 1 2
    let vt = (floor(trim / 2^$k) - 2 * floor(trim / 2^($k + 1))) * vddv
    alter vt$k dc = $&vt
  end
  tran 10p 24.5n 0 10p

  let ps = i(vout) * sin(wlo * (time - tst))
  let pc = i(vout) * cos(wlo * (time - tst))
  let xc = i(vx) * cos(wlo * (time - tst))
  meas tran ia integ ps from=14e-9 to=23.913e-9
  meas tran iq integ pc from=14e-9 to=23.913e-9
  meas tran xq integ xc from=14e-9 to=23.913e-9

  let gm  = 2 / tw * sqrt(ia^2 + iq^2) / amp * 1e3
  let cvx = -xq * 2 / tw / amp / wlo * 1e12
  echo "gm_ms_t$tr = $&gm"
  echo "cvx_pf_t$tr = $&cvx"
  destroy all
end

* ------------------------------------------------------------------------------
* Gm against code, mid trim 3
* ------------------------------------------------------------------------------

let trim = 3
foreach k 0 1 2
  let vt = (floor(trim / 2^$k) - 2 * floor(trim / 2^($k + 1))) * vddv
  alter vt$k dc = $&vt
end

foreach cd 00 01 02 04 08 16 32 63
  let code = $cd
  foreach k 0 1 2 3 4 5
    let bit = floor(code / 2^$k) - 2 * floor(code / 2^($k + 1))
    let vb  = bit * vddv
    let vbb = (1 - bit) * vddv
    alter vb$k  dc = $&vb
    alter vbb$k dc = $&vbb
  end
  tran 10p 24.5n 0 10p

  let ps = i(vout) * sin(wlo * (time - tst))
  let pc = i(vout) * cos(wlo * (time - tst))
  meas tran ia integ ps from=14e-9 to=23.913e-9
  meas tran iq integ pc from=14e-9 to=23.913e-9

  let gm = 2 / tw * sqrt(ia^2 + iq^2) / amp * 1e3
  echo "gm_ms_c$cd = $&gm"
  destroy all
end

* ------------------------------------------------------------------------------
* Output conductance, delivered fraction and supply power, full code
* ------------------------------------------------------------------------------

* The last loop left code 63; the drive moves from VX to OUT.
alter @vx[sin]   = [ 0 0    403.5e6 11e-9 ]
alter @vout[sin] = [ 0 2e-3 403.5e6 11e-9 ]
alter @vref[sin] = [ 0 2e-3 403.5e6 11e-9 ]

* Load behind Cc: the NC mixer switch as measured at this corner and the NC
* integrator's virtual ground at its 5 ohm budget at the LO harmonics.
tran 10p 2n
meas tran imix find i(vmix) at=1.5n
let ron   = -0.01 / imix
let rload = ron + 5
echo "nc_ron_ohm = $&ron"
set rload_text = "$&rload"
destroy all

foreach tr 0 1 2 3 4 5 6 7
  let trim = $tr
  foreach k 0 1 2
    let vt = (floor(trim / 2^$k) - 2 * floor(trim / 2^($k + 1))) * vddv
    alter vt$k dc = $&vt
  end
  tran 10p 24.5n 0 10p

  let ps = i(vout) * sin(wlo * (time - tst))
  let pc = i(vout) * cos(wlo * (time - tst))
  let rs = i(vref) * sin(wlo * (time - tst))
  let rc = i(vref) * cos(wlo * (time - tst))
  meas tran ia  integ ps     from=14e-9 to=23.913e-9
  meas tran iq  integ pc     from=14e-9 to=23.913e-9
  meas tran ra  integ rs     from=14e-9 to=23.913e-9
  meas tran rq  integ rc     from=14e-9 to=23.913e-9
  meas tran idd avg   i(vdd) from=14e-9 to=23.913e-9

* Source current flows out of the positive node, hence the sign.
  let yout  = -(ia + j(iq)) * 2 / tw / amp
  let ycc   = -(ra + j(rq)) * 2 / tw / amp
  let yd    = 1 / (1 / yout - 1 / ycc)
  let gds   = real(yd) * 1e3
  let zload = 1 / ycc + $rload_text
  let frac  = 1 / abs(1 + zload * real(yd))
  let pwr   = -idd * vddv * 1e6
  echo "gds_ms_t$tr = $&gds"
  echo "delivered_t$tr = $&frac"
  echo "gm_power_uw_t$tr = $&pwr"
  destroy all
end
.endc

.end

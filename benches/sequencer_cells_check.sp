sequencer_cells_check
* ==============================================================================
* sequencer_cells_check.sp  synthesised sequencer on the kit's cell netlists
* ==============================================================================

* signoff supplies the kit's cell subcircuits that the netlist instantiates.
.include $ROOT/build/sequencer/sequencer_cells.spice

.param vdd        = 1.2
.param clock_on   = 1
.param en_delay   = 20n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vvdd    vdd      0  {vdd}
vrst    rst_n    0  {vdd}
ven     en       0  pwl(0 0  {en_delay} 0  {en_delay + 50p} {vdd})

* 256 MHz clock with 50 ps edges through 10 ohm; clock_on = 0 stops it low.
vclock  clock_source  0  pulse(0 {vdd * clock_on} 1n 50p 50p 1.90312n 3.90625n)
rclock  clock_source  clk  10

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

xsequencer clk rst_n en
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5
+ gcode0 gcode1 gcode2 gcode3 gcode4 gcode5
+ loen_a loen_b az_a az_b grst aen sample bank ready vdd 0 sequencer_cells

* Each output drives a small gate.
.param load = 5f
c_rcode0  rcode0  0  {load}
c_rcode1  rcode1  0  {load}
c_rcode2  rcode2  0  {load}
c_rcode3  rcode3  0  {load}
c_rcode4  rcode4  0  {load}
c_rcode5  rcode5  0  {load}
c_gcode0  gcode0  0  {load}
c_gcode1  gcode1  0  {load}
c_gcode2  gcode2  0  {load}
c_gcode3  gcode3  0  {load}
c_gcode4  gcode4  0  {load}
c_gcode5  gcode5  0  {load}
c_loen_a  loen_a  0  {load}
c_loen_b  loen_b  0  {load}
c_az_a    az_a    0  {load}
c_az_b    az_b    0  {load}
c_grst    grst    0  {load}
c_aen     aen     0  {load}
c_sample  sample  0  {load}
c_bank    bank    0  {load}
c_ready   ready   0  {load}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.save v(en) v(aen) v(az_a) v(loen_a) v(ready) i(vvdd)

.control

* Wake-up, times after the EN edge. The control block sees no .param, and
* 0.6 V lies near mid-swing, 45 to 56 % of it, at every supply.
tran 20p 600n
meas tran en_s            when v(en)=0.6     rise=1
meas tran aen_s           when v(aen)=0.6    rise=1
meas tran az_a_fall_s     when v(az_a)=0.6   fall=1
meas tran ready_s         when v(ready)=0.6  rise=1
let aen_ns          = (aen_s - en_s) * 1e9
let first_window_ns = (az_a_fall_s - en_s) * 1e9
let ready_ns        = (ready_s - en_s) * 1e9
print aen_ns first_window_ns ready_ns

* Power-down, EN low and the clock stopped from the start. The current is
* taken from a transient, after the start-up settles.
alterparam clock_on = 0
alterparam en_delay = 1
reset
tran 100p 300n
meas tran idd_a avg i(vvdd) from=200n to=300n
meas tran az_a_down_v find v(az_a) at=300n
meas tran aen_down_v  find v(aen)  at=300n
let seq_idd_na = -idd_a * 1e9
print seq_idd_na az_a_down_v aen_down_v

.endc

.end

* powerdown bench: EN low, LO and clock stopped, sequencer as standard cells

* ==============================================================================
* powerdown.sp  supply current in power-down
* ==============================================================================

.include $ROOT/spice/receiver.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/build/sequencer/sequencer_cells.spice

.param r_drive = 50

* ---------------------------------------------------------------- supply
* One source, and a zero-volt source in each branch for the share of the
* analog blocks and of the sequencer.
vvdd      vdd_source 0          {vdd}
vanalog   vdd_source vdd        0
vsequence vdd_source vdd_sequencer 0

* ---------------------------------------------------------------- stopped LO and clock, EN low
vlo lo_source 0 0
rlo0 lo_source lo0 {r_drive}
rlo1 lo_source lo1 {r_drive}
rlo2 lo_source lo2 {r_drive}
rlo3 lo_source lo3 {r_drive}
vclk clk_source 0 0
rclk clk_source clk {r_drive}
ven en_source 0 0
ren en_source en {r_drive}
vrst rst_source 0 {vdd}
rrst rst_source rst_n {r_drive}

* ---------------------------------------------------------------- trim pins at mid code
vt t_source 0 0
vt2 t2_source 0 {vdd}
rt0 t_source t0 {r_drive}
rt1 t_source t1 {r_drive}
rt2 t2_source t2 {r_drive}

* ---------------------------------------------------------------- antenna, 50 ohm to ground
rsp rf_p 0 50
rsn rf_n 0 50

* ---------------------------------------------------------------- sequencer and front end
xsequencer clk rst_n en rcode0 rcode1 rcode2 rcode3 rcode4 rcode5
+ gcode0 gcode1 gcode2 gcode3 gcode4 gcode5 loen_a loen_b ncen_a ncen_b az_a az_b grst aen
+ sample bank ready vdd_sequencer 0 sequencer_cells

xdut rf_p rf_n lo0 lo1 lo2 lo3 t0 t1 t2
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 gcode0 gcode1 gcode2 gcode3 gcode4 gcode5
+ loen_a loen_b ncen_a ncen_b az_a az_b grst aen
+ out_m_ip_a out_m_qp_a out_m_in_a out_m_qn_a out_m_ip_b out_m_qp_b out_m_in_b out_m_qn_b
+ out_n_ip_a out_n_qp_a out_n_in_a out_n_qn_a out_n_ip_b out_n_qp_b out_n_in_b out_n_qn_b
+ vdd 0 frontend

* A failed operating point silently becomes a transient one, so the idle
* current is read from a transient long after every node has come to rest.
.options method=gear reltol=1e-4
.tran 1n 2u

.control
run

* Supply current, last 0.5 us
set idd_source = vvdd
set idd_from   = 1.5u
set idd_to     = 2u
source $ROOT/benches/measure/idd.control

* Shares of the analog blocks and of the sequencer, in the same window. A
* failed meas keeps its old value, so each starts at a value that no
* measurement gives. The two shares must add up to the total.
let idd_analog    = 1e30
let idd_sequencer = 1e30
let idd_total     = 1e30
meas tran idd_analog    avg i(vanalog)   from=1.5u to=2u
meas tran idd_sequencer avg i(vsequence) from=1.5u to=2u
meas tran idd_total     avg i(vvdd)      from=1.5u to=2u
if idd_analog > 1e29 or idd_sequencer > 1e29 or idd_total > 1e29
  echo Error: power-down current shares not measured
  quit 1
end
if abs(idd_analog + idd_sequencer + idd_total) > 0.01 * abs(idd_total) + 1e-12
  echo Error: power-down current shares do not add up to the total
  quit 1
end
let idd_analog_ua    = idd_analog * 1e6
let idd_sequencer_ua = idd_sequencer * 1e6
echo "idd_analog_ua = $&idd_analog_ua"
echo "idd_sequencer_ua = $&idd_sequencer_ua"
.endc
.end

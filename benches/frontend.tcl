#!/usr/bin/env tclsh
# ==============================================================================
# frontend.tcl  whole front end: gain, wake time, S11, power
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools measure.tcl]
source [file join $root tools combine.tcl]

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

set folder      [bench::environment SIGNOFF_DIR]
set header      [bench::environment SIGNOFF_HEADER]
set netlist     [bench::environment SIGNOFF_NETLIST]
set vdd         [bench::environment SIGNOFF_VDD]

set t_enable    10e-9
set f_lo        403.5e6
set f_tone      404.0e6
set emf_side    5e-3
# Untrimmed: one fixed code at every corner
set trim_code   2
set t_stop      2.00e-6
set t_grid      0.25e-9
set hold_delay  60e-9
set windows     7

# The tone stops in step 0 of window 6, where both codes are zero, so windows
# 6 (bank B) and 7 (bank A) read each bank's output offset.
set t_quiet     [expr {$t_enable + 158.5e-9 + 5 * 250e-9}]
set quiet       {6 7}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set deck [open [file join $folder frontend_run.sp] w]
puts $deck "* frontend bench: 0.5 MHz tone in five windows from the enable edge, then two without"
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck ".include [file join $root spice receiver.spice]"
puts $deck ".include [file join $root spice frontend.spice]"
puts $deck ".include [bench::cosim_subcircuit $root $folder]"
puts $deck ".param t_enable  = $t_enable"
puts $deck ".param trim_code = $trim_code"
puts $deck ".include [file join $root benches stimulus.spice]"
puts $deck "
* ---------------------------------------------------------------- antenna, 50 ohm each side
bsp rfp_emf 0 v = time < $t_quiet ? $emf_side * sin(2 * pi * $f_tone * time) : 0
bsn rfn_emf 0 v = -v(rfp_emf)
vsp rfp_source rfp_emf 0
vsn rfn_source rfn_emf 0
rsp rfp_source rf_p 50
rsn rfn_source rf_n 50

* ---------------------------------------------------------------- device under test
xdut rf_p rf_n lo0 lo1 lo2 lo3 t0 t1 t2
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 gcode0 gcode1 gcode2 gcode3 gcode4 gcode5
+ loen_a loen_b ncen_a ncen_b az_a az_b grst aen
+ out_m_ip_a out_m_qp_a out_m_in_a out_m_qn_a out_m_ip_b out_m_qp_b out_m_in_b out_m_qn_b
+ out_n_ip_a out_n_qp_a out_n_in_a out_n_qn_a out_n_ip_b out_n_qp_b out_n_in_b out_n_qn_b
+ vdd 0 frontend

* ---------------------------------------------------------------- supply charge probe
* The supply current has LO-rate spikes, so its charge is integrated here and
* read on the coarse output grid.
fcharge 0 charge vvdd 1
ccharge charge 0 1
rcharge charge 0 1e15
.ic v(charge) = 0

.tran $t_grid $t_stop 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) i(vsp) i(vsn) v(charge) v(en) v(sample) v(az_a)
+ v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a) v(out_m_ip_b) v(out_m_qp_b) v(out_m_in_b) v(out_m_qn_b)
+ v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a) v(out_n_ip_b) v(out_n_qp_b) v(out_n_in_b) v(out_n_qn_b)
run
rusage time
linearize
wrdata frontend_waves.txt v(rf_p) v(rf_n) i(vsp) i(vsn) v(charge) v(en) v(sample) v(az_a)
+ v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a) v(out_m_ip_b) v(out_m_qp_b) v(out_m_in_b) v(out_m_qn_b)
+ v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a) v(out_n_ip_b) v(out_n_qp_b) v(out_n_in_b) v(out_n_qn_b)
quit
.endc
.end"
close $deck

# ------------------------------------------------------------------------------
# Sequencer power
# ------------------------------------------------------------------------------

# The sequencer runs in co-simulation above and draws nothing from VDD, so its
# power comes from its standard cells, clocked through the wake-up and one
# window, with each output loaded by the gates it drives in the receiver.
# Power is a figure of the typical corner alone, so the run is made there.
set corner [bench::environment SIGNOFF_CORNER]
set cells_spice [file join [bench::environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set deck [open [file join $folder sequencer_power.sp] w]
puts $deck "* sequencer power: standard cells at 256 MHz, wake-up and one window"
puts $deck ".include $header"
puts $deck ".include $cells_spice"
puts $deck ".include [file join $root build sequencer sequencer_cells.spice]"
puts $deck "
vvdd vdd 0 {vdd}
vrst rst_n 0 {vdd}
ven  en_source  0 pwl(0 0 $t_enable 0 [expr {$t_enable + 100e-12}] {vdd})
vclk clk_source 0 pulse(0 {vdd} [expr {0.5 / 256e6}] 50p 50p [expr {0.5 / 256e6 - 50e-12}] [expr {1.0 / 256e6}])
ren  en_source  en  50
rclk clk_source clk 50
xsequencer clk rst_n en rcode0 rcode1 rcode2 rcode3 rcode4 rcode5
+ gcode0 gcode1 gcode2 gcode3 gcode4 gcode5 loen_a loen_b ncen_a ncen_b az_a az_b grst aen
+ sample bank ready vdd 0 sequencer_cells

* ---------------------------------------------------------------- receiver inputs
crc0 rcode0 0 20f
crc1 rcode1 0 20f
crc2 rcode2 0 20f
crc3 rcode3 0 30f
crc4 rcode4 0 40f
crc5 rcode5 0 60f
cgc0 gcode0 0 20f
cgc1 gcode1 0 20f
cgc2 gcode2 0 20f
cgc3 gcode3 0 30f
cgc4 gcode4 0 40f
cgc5 gcode5 0 60f
cla  loen_a 0 400f
clb  loen_b 0 400f
cna  ncen_a 0 200f
cnb  ncen_b 0 200f
caza az_a   0 1.2p
cazb az_b   0 1.2p
cgr  grst   0 100f
caen aen    0 8p
csa  sample 0 10f
cba  bank   0 10f
cre  ready  0 10f

.options method=trap reltol=1e-3
.tran 0.1n [expr {$t_enable + 420e-9}]

.control
save i(vvdd) v(az_a)
run
rusage time
meas tran az_fall when v(az_a)=[expr {$vdd / 2.0}] fall=1
let window_end = az_fall + 250e-9
meas tran idd_window avg i(vvdd) from=\$&az_fall to=\$&window_end
let sequencer_mw = -idd_window * $vdd * 1e3
echo \"sequencer_power_mw \$&sequencer_mw\"
.endc
.end"
close $deck

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

bench::write_spiceinit $folder
if {$corner eq "tt"} {
    set sequencer_run [exec sh -c "cd $folder && ngspice -b sequencer_power.sp > sequencer_power.log 2>&1" &]
}
set wall [bench::run $folder frontend_run.sp]
set cpu  [bench::cpu_seconds $folder frontend_run.sp]
if {$corner eq "tt"} {
    bench::wait_for $sequencer_run
    set file [open [file join $folder sequencer_power.log] r]
    set text [read $file]
    close $file
    if {![regexp -line {^sequencer_power_mw\s+([-+0-9.eE]+)\s*$} $text -> power_sequencer_mw]} {
        error "sequencer power run printed no power; see sequencer_power.log"
    }
}

set columns [measure::read_columns [file join $folder frontend_waves.txt]]
set times   [measure::column $columns time]
set level   [expr {$vdd / 2.0}]

# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

set enable [lindex [measure::crossings $times [measure::column $columns v(en)] $level rise] 0]
if {$enable eq ""} { error "EN never rises" }
set spans [combine::windows $times [measure::column $columns v(sample)] [measure::column $columns v(az_a)] $level]
if {[llength $spans] < $windows} { error "only [llength $spans] windows ended before the run stopped" }
set spans [lrange $spans 0 [expr {$windows - 1}]]
set ends {}
foreach span $spans { lappend ends [lindex $span 1] }

# Port amplitude and impedance over windows 3 to 5, an exact number of tone
# periods and of windows.
set start [lindex $ends 1]
set stop  [lindex $ends 4]
lassign [measure::port_phasors $times [measure::column $columns v(rf_p)] [measure::column $columns v(rf_n)] \
         [measure::column $columns i(vsp)] [measure::column $columns i(vsn)] $f_tone $start $stop] v_port i_port
set amplitude [measure::magnitude $v_port]

# The tone must stop within step 0 of the first tone-free window.
set step [expr {1.0 / 256e6}]
foreach window $quiet {
    if {[lindex $spans [expr {$window - 1}] 0] + $step < $t_quiet} { error "window $window integrates the tone" }
}
set iqs {}
set window 1
foreach span $spans {
    lappend iqs [combine::window_iq $columns $window $span $hold_delay]
    incr window
}
lassign [combine::remove_offsets $iqs $quiet] iqs offset_a offset_b

set gains {}
foreach iq [lrange $iqs 0 4] {
    lappend gains [measure::db [expr {[measure::magnitude $iq] / $amplitude}]]
}
set ends [lrange $ends 0 4]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set charge [measure::column $columns v(charge)]
set supply_ma [expr {-([measure::sample $times $charge $stop] - [measure::sample $times $charge $start]) / ($stop - $start) * 1e3}]
set power_analog_mw [expr {$supply_ma * $vdd}]

set window 1
foreach gain $gains {
    bench::figure window${window}_gain_db $gain
    incr window
}
bench::figure gain_db         [lindex $gains end]
bench::figure bank_difference_db [expr {[lindex $gains end] - [lindex $gains end-1]}]
bench::figure s11_db          [measure::s11_db $v_port $i_port 100.0]
bench::figure offset_a_mv     [expr {[measure::magnitude $offset_a] * 1e3}]
bench::figure offset_b_mv     [expr {[measure::magnitude $offset_b] * 1e3}]

# A gain that has not settled by window 5 leaves wake_ns unprinted, so its
# row fails as not measured while the other figures stand.
if {[catch {measure::wake_ns $ends $gains $enable} wake]} {
    puts "wake time refused: $wake"
} else {
    bench::figure wake_ns [expr {$wake * 1e9}]
}
bench::figure power_analog_mw    $power_analog_mw
if {$corner eq "tt"} {
    bench::figure power_sequencer_mw $power_sequencer_mw
    bench::figure power_mw           [expr {$power_analog_mw + $power_sequencer_mw}]
}
bench::figure cpu_s_per_ns    [expr {$cpu / ($t_stop * 1e9)}]

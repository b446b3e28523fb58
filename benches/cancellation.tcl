#!/usr/bin/env tclsh
# ==============================================================================
# cancellation.tcl  trim search, then R(t) tone transfer with NC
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
set f_tone      404.0e6
set tone_side   5e-3
set t_stop      0.50e-6
set hold_delay  60e-9
set source_ohm  50.0
set fixed_ohm   8.5
set unit_ohm    630.0

bench::write_spiceinit $folder

# ------------------------------------------------------------------------------
# Trim search on the gm_dac block
# ------------------------------------------------------------------------------

set file [open [file join $root benches gm_dac_gm.sp] r]
set block [read $file]
close $file
set title [lindex [split $block \n] 0]
set deck [open [file join $folder trim_search.sp] w]
puts $deck $title
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck [join [lrange [split $block \n] 1 end] \n]
close $deck
bench::run $folder trim_search.sp

set file [open [file join $folder trim_search.log] r]
set log [read $file]
close $file
set gm_by_code {}
for {set code 0} {$code < 8} {incr code} {
    if {![regexp -line "^gm_ms_t$code\\s*=\\s*(\\S+)" $log -> gm]} { error "trim search printed no gm_ms_t$code" }
    lappend gm_by_code $gm
}
set table  [file join $root rtl window_table.svh]
set target [combine::trim_target_ms [combine::table_column $table r_code] [combine::table_column $table g_code] \
            $source_ohm $fixed_ohm $unit_ohm]
set trim [measure::trim_choice $gm_by_code $target]

# ------------------------------------------------------------------------------
# Receiver window with the tone in series with R(t)
# ------------------------------------------------------------------------------

set deck [open [file join $folder cancellation_run.sp] w]
puts $deck "* cancellation bench: tone in series with R(t), one window"
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck ".include [file join $root spice receiver.spice]"
puts $deck ".include [bench::cosim_subcircuit $root $folder]"
puts $deck ".param t_enable  = $t_enable"
puts $deck ".param trim_code = $trim"
puts $deck ".include [file join $root benches stimulus.spice]"
puts $deck "
* ---------------------------------------------------------------- quiet antenna, tone in series with R(t)
rsp rf_p 0 $source_ohm
rsn rf_n 0 $source_ohm
vtp rin_p rf_p sin(0 $tone_side $f_tone 0 0 0)
vtn rin_n rf_n sin(0 $tone_side $f_tone 0 0 180)

* ---------------------------------------------------------------- device under test
xdut rf_p rf_n rin_p rin_n lo0 lo1 lo2 lo3 t0 t1 t2
+ rcode0 rcode1 rcode2 rcode3 rcode4 rcode5 gcode0 gcode1 gcode2 gcode3 gcode4 gcode5
+ loen_a loen_b ncen_a ncen_b az_a az_b grst aen
+ out_m_ip_a out_m_qp_a out_m_in_a out_m_qn_a out_m_ip_b out_m_qp_b out_m_in_b out_m_qn_b
+ out_n_ip_a out_n_qp_a out_n_in_a out_n_qn_a out_n_ip_b out_n_qp_b out_n_in_b out_n_qn_b
+ vdd 0 receiver

.tran 0.25n $t_stop 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(sample) v(az_a) v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a)
+ v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a)
run
rusage time
linearize
wrdata cancellation_waves.txt v(sample) v(az_a) v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a)
+ v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a)
quit
.endc
.end"
close $deck
bench::run $folder cancellation_run.sp

set columns [measure::read_columns [file join $folder cancellation_waves.txt]]
set times   [measure::column $columns time]
set level   [expr {$vdd / 2.0}]
set windows [combine::windows $times [measure::column $columns v(sample)] [measure::column $columns v(az_a)] $level]

# With the Gm path off the combined output is the main output alone.
set main     [measure::magnitude [combine::window_iq $columns 1 [lindex $windows 0] $hold_delay 0]]
set combined [measure::magnitude [combine::window_iq $columns 1 [lindex $windows 0] $hold_delay 1]]
if {$combined <= 0.0} { error "combined output is exactly zero" }

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set code 0
foreach gm $gm_by_code {
    bench::figure gm_ms_t$code $gm
    incr code
}
bench::figure gm_target_ms    $target
bench::figure trim            $trim
bench::figure main_mv         [expr {$main * 1e3}]
bench::figure combined_mv     [expr {$combined * 1e3}]
bench::figure cancellation_db [measure::db [expr {$main / $combined}]]

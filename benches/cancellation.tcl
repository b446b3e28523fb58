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
set t_stop      1.25e-6
set windows     4
set hold_delay  60e-9
set source_ohm  50.0

# Virtual-ground share of the fixed series resistance, as in the window
# table's levels; the mixer switch share comes from the block run.
set vground_ohm 3.5

bench::write_spiceinit $folder

# ------------------------------------------------------------------------------
# Trim search on the gm_dac and rf_core blocks
# ------------------------------------------------------------------------------

# Each block deck runs with the corner's header and netlist in front.
proc block_run {root folder header netlist bench name} {
    set file [open [file join $root benches $bench.sp] r]
    set block [read $file]
    close $file
    set lines [split $block \n]
    set deck [open [file join $folder $name.sp] w]
    puts $deck [lindex $lines 0]
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck [join [lrange $lines 1 end] \n]
    close $deck

    # The block decks name their data files by $ROOT, which signoff sets
    # only for the decks it runs itself.
    set ::env(ROOT) $root
    bench::run $folder $name.sp
    set file [open [file join $folder $name.log] r]
    set log [read $file]
    close $file
    return $log
}

proc log_value {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "block run printed no $name"
    }
    return $value
}

set log [block_run $root $folder $header $netlist gm_dac_gm trim_search]
set gm_by_code {}
for {set code 0} {$code < 8} {incr code} {
    lappend gm_by_code [log_value $log gm_ms_t$code]
}

# Series resistance at this corner: the R DAC's unit branch from its full
# code, and the mixer switch with the virtual-ground share.
set log [block_run $root $folder $header $netlist rf_core_dc series_resistance]
set unit_ohm  [expr {63.0 * [log_value $log rdac_ohm_c63]}]
set fixed_ohm [expr {[log_value $log mixer_ron_ohm] + $vground_ohm}]

set table  [file join $root rtl window_table.svh]
set target [combine::trim_target_ms [combine::table_column $table r_code] [combine::table_column $table g_code] \
            $source_ohm $fixed_ohm $unit_ohm]
set trim [measure::trim_choice $gm_by_code $target]

# ------------------------------------------------------------------------------
# Receiver window with the tone in series with R(t)
# ------------------------------------------------------------------------------

set deck [open [file join $folder cancellation_run.sp] w]
puts $deck "* cancellation bench: tone in series with R(t), four windows"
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
save v(sample) v(az_a)
+ v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a) v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a)
+ v(out_m_ip_b) v(out_m_qp_b) v(out_m_in_b) v(out_m_qn_b) v(out_n_ip_b) v(out_n_qp_b) v(out_n_in_b) v(out_n_qn_b)
run
rusage time
linearize
wrdata cancellation_waves.txt v(sample) v(az_a)
+ v(out_m_ip_a) v(out_m_qp_a) v(out_m_in_a) v(out_m_qn_a) v(out_n_ip_a) v(out_n_qp_a) v(out_n_in_a) v(out_n_qn_a)
+ v(out_m_ip_b) v(out_m_qp_b) v(out_m_in_b) v(out_m_qn_b) v(out_n_ip_b) v(out_n_qp_b) v(out_n_in_b) v(out_n_qn_b)
quit
.endc
.end"
close $deck
bench::run $folder cancellation_run.sp

set columns [measure::read_columns [file join $folder cancellation_waves.txt]]
set times   [measure::column $columns time]
set level   [expr {$vdd / 2.0}]
set spans   [combine::windows $times [measure::column $columns v(sample)] [measure::column $columns v(az_a)] $level]
if {[llength $spans] < $windows} { error "only [llength $spans] windows ended before the run stopped" }

# Windows 2 to 4, after the first, hold both banks. Each bank's figure is
# the ratio of its summed main and combined magnitudes.
set results {}
for {set window 2} {$window <= $windows} {incr window} {
    set span [lindex $spans [expr {$window - 1}]]
    set main     [measure::magnitude [combine::window_iq $columns $window $span $hold_delay 0]]
    set combined [measure::magnitude [combine::window_iq $columns $window $span $hold_delay 1]]
    set nc       [measure::magnitude [combine::window_iq $columns $window $span $hold_delay nc]]
    lappend results $window $main $combined $nc
}
lassign [combine::cancellation_by_bank $results] bank_a bank_b worst

# Share of the block Gm that the NC output shows, against the share that
# the trim target assumes.
set main_sum 0.0
set nc_sum   0.0
foreach {window main combined nc} $results {
    set main_sum [expr {$main_sum + $main}]
    set nc_sum   [expr {$nc_sum + $nc}]
}
set share [expr {$combine::nc_delivered * abs($combine::nc_weight) * $nc_sum / $main_sum \
                 * $target / [lindex $gm_by_code $trim]}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set code 0
foreach gm $gm_by_code {
    bench::figure gm_ms_t$code $gm
    incr code
}
bench::figure unit_ohm        $unit_ohm
bench::figure fixed_ohm       $fixed_ohm
bench::figure gm_target_ms    $target
bench::figure trim            $trim
foreach {window main combined nc} $results {
    bench::figure window${window}_main_mv     [expr {$main * 1e3}]
    bench::figure window${window}_combined_mv [expr {$combined * 1e3}]
    bench::figure window${window}_nc_mv       [expr {$nc * 1e3}]
}
bench::figure nc_delivered      $share
bench::figure cancellation_a_db $bank_a
bench::figure cancellation_b_db $bank_b
bench::figure cancellation_db   $worst

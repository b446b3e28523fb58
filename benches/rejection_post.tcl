#!/usr/bin/env tclsh
# ==============================================================================
# rejection_post.tcl  rejection of each stopband window of the deck
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools measure.tcl]
source [file join $root tools combine.tcl]
source [file join $root tools rejection.tcl]

set folder     [bench::environment SIGNOFF_DIR]
set vdd        [bench::environment SIGNOFF_VDD]
set hold_delay 60e-9
set tone_names {1 16mhz 2 22mhz 3 26p5mhz}

# ------------------------------------------------------------------------------
# Windows and their tones
# ------------------------------------------------------------------------------

set columns [measure::read_columns [file join $folder rejection_waves.txt]]
set times   [measure::column $columns time]
set level   [expr {$vdd / 2.0}]
set windows [combine::windows $times [measure::column $columns v(sample)] [measure::column $columns v(az_a)] $level]
if {[llength $windows] < 8} { error "only [llength $windows] of 8 windows ended before the run stopped" }
set windows [lrange $windows 0 7]
set tones   [rejection::window_tones $times [measure::column $columns v(tone)] $windows]

set iqs   {}
set quiet {}
set number 1
foreach span $windows tone $tones {
    lappend iqs [combine::window_iq $columns $number $span $hold_delay]
    if {$tone == $rejection::quiet_tone} { lappend quiet $number }
    incr number
}
lassign [combine::remove_offsets $iqs $quiet] iqs offset_a offset_b

set magnitudes {}
foreach iq $iqs {
    lappend magnitudes [measure::magnitude $iq]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set result [rejection::figures $magnitudes $tones]
foreach {tone name} $tone_names {
    if {![dict exists $result $tone]} { error "no window carried the $name tone" }
}

set number 1
foreach magnitude $magnitudes {
    if {$number ni $quiet} { bench::figure window${number}_mv [expr {$magnitude * 1e3}] }
    incr number
}
bench::figure offset_a_mv [expr {[measure::magnitude $offset_a] * 1e3}]
bench::figure offset_b_mv [expr {[measure::magnitude $offset_b] * 1e3}]
bench::figure bank_difference_db [rejection::bank_difference_db $magnitudes $tones]
foreach {tone name} $tone_names {
    bench::figure rejection_db_$name [dict get $result $tone]
}
bench::figure rejection_db [dict get $result 1]

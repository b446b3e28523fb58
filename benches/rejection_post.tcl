#!/usr/bin/env tclsh
# ==============================================================================
# rejection_post.tcl  rejection from the two windows of the deck
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools measure.tcl]
source [file join $root tools combine.tcl]

set folder     [bench::environment SIGNOFF_DIR]
set vdd        [bench::environment SIGNOFF_VDD]
set hold_delay 60e-9

set columns [measure::read_columns [file join $folder rejection_waves.txt]]
set times   [measure::column $columns time]
set level   [expr {$vdd / 2.0}]
set windows [combine::windows $times [measure::column $columns v(sample)] [measure::column $columns v(az_a)] $level]
if {[llength $windows] < 2} { error "only [llength $windows] windows ended before the run stopped" }

set stop [measure::magnitude [combine::window_iq $columns 1 [lindex $windows 0] $hold_delay]]
set pass [measure::magnitude [combine::window_iq $columns 2 [lindex $windows 1] $hold_delay]]
if {$stop <= 0.0} { error "the 16 MHz window gave no output at all" }

bench::figure stop_mv      [expr {$stop * 1e3}]
bench::figure pass_mv      [expr {$pass * 1e3}]
bench::figure rejection_db [measure::db [expr {$pass / $stop}]]

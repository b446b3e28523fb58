# ==============================================================================
# rejection_test.tcl  known-answer tests of the rejection reading
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. tools measure.tcl]
source [file join $here .. tools combine.tcl]
source [file join $here .. tools rejection.tcl]

# ------------------------------------------------------------------------------
# Stopband windows against references
# ------------------------------------------------------------------------------

# Windows 2 to 4 carry tones 1 to 3, windows 5 and 6 the reference on banks A
# and B. The references differ by 6 dB, so a reference taken from the wrong
# bank moves every figure.
set tones      {0 1 2 3 0 0}
set magnitudes {0.2 0.5e-3 0.5e-3 2e-3 0.1 0.05}

harness::check figures_same_bank {
    set result [rejection::figures $magnitudes $tones]
    foreach {tone expected} {1 40.0 2 46.0206 3 27.9588} {
        set check [harness::near [dict get $result $tone] $expected 1e-3]
        if {$check ne "ok"} { return "tone $tone: $check" }
    }
    return ok
}
harness::check figures_skip_tone_free {
    # tone-free windows hold nothing once their offset is removed
    set result [rejection::figures [concat $magnitudes {0.0 0.0}] [concat $tones {4 4}]]
    if {[lsort [dict keys $result]] ne {1 2 3}} { return "tones [dict keys $result]" }
    harness::near [dict get $result 3] 27.9588 1e-3
}
harness::refuses figures_reference_before_stop "*no reference window*" {
    rejection::figures {0.2 0.1 0.05 1e-3 0.5e-3 0.1} {0 0 0 1 2 0}
}
harness::refuses figures_silent_window "*no output*" {
    rejection::figures {0.2 0.0 0.5e-3 2e-3 0.1 0.05} $tones
}
harness::refuses figures_tone_twice "*two windows*" {
    rejection::figures {0.2 1e-3 1e-3 1e-3 0.1 0.05 0.1 0.05} {0 1 1 1 0 0 0 0}
}
harness::refuses figures_count "*tones for*" {
    rejection::figures {0.2 1e-3} $tones
}

harness::check bank_difference_a_high {
    harness::near [rejection::bank_difference_db $magnitudes $tones] 6.0206 1e-3
}
harness::check bank_difference_b_high {
    harness::near [rejection::bank_difference_db {0.2 1e-3 1e-3 1e-3 0.05 0.1} $tones] -6.0206 1e-3
}

# ------------------------------------------------------------------------------
# Tone of each window
# ------------------------------------------------------------------------------

set times {0 100e-9 102e-9 350e-9 352e-9 600e-9}
harness::check window_tones_steady {
    set tones [rejection::window_tones $times {0 0 1 1 2 2} {{100e-9 350e-9} {350e-9 600e-9}}]
    if {$tones ne {1 2}} { return "tones $tones" }
    return ok
}
harness::refuses window_tones_change_inside "*changes inside window 1*" {
    rejection::window_tones {0 100e-9 200e-9 201e-9 600e-9} {0 0 0 1 1} {{100e-9 350e-9}}
}

# ------------------------------------------------------------------------------
# Whole post-processing on a written waveform file
# ------------------------------------------------------------------------------

# Window k runs from 100 + 250 (k - 1) ns for 250 ns, on bank A when k is
# odd. Each bank's I+ and I- legs hold +d/2 and -d/2 about their own reset
# level from 10 ns after their window ends to 10 ns before their next one
# starts, so window k reads I = d(k). Windows 7 and 8 carry no tone.
proc write_waves {path levels {garble 0}} {
    set names {time v(sample) v(az_a) v(tone)}
    foreach path_name {m n} {
        foreach bank {a b} {
            foreach leg {ip qp in qn} { lappend names v(out_${path_name}_${leg}_$bank) }
        }
    }
    set file [open $path w]
    puts $file [join $names " "]
    set plan {0 1 2 3 0 0 4 4}
    for {set ns 0} {$ns <= 2250} {incr ns} {
        set t [expr {$ns * 1e-9}]
        set window [expr {$ns < 100 ? 0 : ($ns - 100) / 250 + 1}]
        set step   [expr {$ns < 100 ? 0 : ($ns - 100) % 250}]
        set sample [expr {$window >= 2 && $step < 125 ? 1.2 : 0.0}]
        set az_a   [expr {$ns < 100 ? 1.2 : 0.0}]
        set tone   [expr {$window >= 1 && $window <= 8 && $step >= 2 ? [lindex $plan [expr {$window - 1}]] : ($window >= 2 && $window <= 9 ? [lindex $plan [expr {$window - 2}]] : 0)}]
        set row [list $t $sample $az_a $tone]
        foreach path_name {m n} {
            foreach bank {a b} {
                set held 0.0
                foreach k {1 2 3 4 5 6 7 8} {
                    if {($k % 2 == 1) != ($bank eq "a")} { continue }
                    set end  [expr {100 + 250 * $k}]
                    set next [expr {$end + 250}]
                    if {$ns >= $end + 10 && $ns < $next - 10} { set held [lindex $levels [expr {$k - 1}]] }
                }
                if {$path_name eq "n"} { set held 0.0 }
                lappend row [expr {0.6 + $held / 2.0}] 0.6 [expr {0.58 - $held / 2.0}] 0.58
            }
        }
        if {$garble && $ns == 900} { lset row 5 "nan" }
        puts $file [join $row " "]
    }
    close $file
}

proc run_post {folder} {
    global here
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.2
    return [exec tclsh [file join $here .. benches rejection_post.tcl] 2>@1]
}

set folder [file join $here .. build test-rejection]
file mkdir $folder

harness::check post_known_answer {
    write_waves [file join $folder rejection_waves.txt] {0.2 0.5e-3 0.5e-3 2e-3 0.1 0.05 0 0}
    set output [run_post $folder]
    foreach {name expected} {rejection_db 40.0 rejection_db_16mhz 40.0 rejection_db_22mhz 46.0206
                             rejection_db_26p5mhz 27.9588 bank_difference_db 6.0206} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} { return "no $name in: $output" }
        set check [harness::near $value $expected 1e-3]
        if {$check ne "ok"} { return "$name: $check" }
    }
    return ok
}
harness::check post_removes_bank_offsets {
    # bank A carries +0.3 mV and bank B -0.4 mV in every window; read from
    # the tone-free windows they leave the figures of the run above, and a
    # bank's offset taken from the other bank moves the 16 MHz figure
    set levels {}
    foreach level {0.2 0.5e-3 0.5e-3 2e-3 0.1 0.05 0 0} bank {a b a b a b a b} {
        lappend levels [expr {$level + ($bank eq "a" ? 0.3e-3 : -0.4e-3)}]
    }
    write_waves [file join $folder rejection_waves.txt] $levels
    set output [run_post $folder]
    foreach {name expected} {rejection_db_16mhz 40.0 rejection_db_22mhz 46.0206 rejection_db_26p5mhz 27.9588
                             bank_difference_db 6.0206 offset_a_mv 0.3 offset_b_mv 0.4} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} { return "no $name in: $output" }
        set check [harness::near $value $expected 1e-3]
        if {$check ne "ok"} { return "$name: $check" }
    }
    return ok
}
harness::refuses post_garbled "*holds 'nan'*" {
    write_waves [file join $folder rejection_waves.txt] {0.2 0.5e-3 0.5e-3 2e-3 0.1 0.05 0 0} 1
    run_post $folder
}
harness::refuses post_missing "*missing*" {
    file delete [file join $folder rejection_waves.txt]
    run_post $folder
}

harness::finish rejection

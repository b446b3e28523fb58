# ==============================================================================
# measure_test.tcl  known-answer tests of the waveform measurements
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. tools measure.tcl]

set pi 3.141592653589793

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

# An uneven grid, as the simulator gives, with a tone of known amplitude and phase.
proc tone {amplitude frequency phase start stop} {
    global pi
    set times {}
    set values {}
    set t $start
    set n 0
    while {$t <= $stop} {
        lappend times $t
        lappend values [expr {$amplitude * cos(2.0 * $pi * $frequency * $t + $phase)}]
        set t [expr {$t + (($n % 3) == 0 ? 7e-12 : 13e-12)}]
        incr n
    }
    return [list $times $values]
}

# ------------------------------------------------------------------------------
# Phasor
# ------------------------------------------------------------------------------

lassign [tone 0.3 404e6 [expr {$pi / 6.0}] 0.0 300e-9] times values
set p [measure::phasor $times $values 404e6 10e-9 [expr {10e-9 + 101.0 / 404e6}]]

harness::check phasor_amplitude {
    harness::near [measure::magnitude $p] 0.3 0.003
}
harness::check phasor_phase {
    harness::near [expr {atan2([lindex $p 1], [lindex $p 0])}] [expr {$pi / 6.0}] 0.01
}
harness::check phasor_rejects_other_tone {
    lassign [tone 0.3 408e6 0.0 0.0 300e-9] t2 v2
    set q [measure::phasor $t2 $v2 404e6 0.0 250e-9]
    harness::near [measure::magnitude $q] 0.0 0.003
}
harness::refuses phasor_short_waveform "*covers only*" {
    measure::phasor $times $values 404e6 250e-9 400e-9
}

# ------------------------------------------------------------------------------
# Sampling, mean and edges
# ------------------------------------------------------------------------------

harness::check sample_interpolates {
    harness::near [measure::sample {0 1 2 3} {0 10 30 60} 2.5] 45.0 1e-9
}
harness::refuses sample_outside "*outside*" {
    measure::sample {0 1 2} {0 1 2} 3.5
}
harness::check mean_of_ramp {
    harness::near [measure::mean {0 1 2 3 4} {0 1 2 3 4} 0 4] 2.0 1e-9
}
harness::check crossings_rise_and_fall {
    set times  {0 1 2 3 4 5 6}
    set values {0 0 1 1 1 0 0}
    set rise [measure::crossings $times $values 0.5 rise]
    set fall [measure::crossings $times $values 0.5 fall]
    if {$rise != 1.5 || $fall != 4.5} { return "rise $rise fall $fall" }
    return ok
}
harness::refuses crossings_bad_direction "*neither*" {
    measure::crossings {0 1} {0 1} 0.5 up
}

# ------------------------------------------------------------------------------
# Reflection
# ------------------------------------------------------------------------------

harness::check s11_of_half_reference {
    # 50 ohm on a 100 ohm reference reflects a third
    harness::near [measure::s11_db {1.0 0.0} {0.02 0.0} 100.0] [expr {20.0 * log10(1.0 / 3.0)}] 0.01
}
harness::check s11_of_triple_reference {
    harness::near [measure::s11_db {3.0 0.0} {0.01 0.0} 100.0] [expr {20.0 * log10(0.5)}] 0.01
}
harness::check s11_sign_of_current {
    # a reversed current looks like negative resistance and reflects more than it gets
    set value [measure::s11_db {1.0 0.0} {-0.02 0.0} 100.0]
    if {$value <= 0.0} { return "reversed current gave $value dB" }
    return ok
}
# Port combination: each side's source of emf/2 drives its load through 50
# ohm, so a load of 50 ohm a side is a matched 100 ohm port.
proc port_case {load_ohm} {
    set times {}
    set vp {}
    set vn {}
    set ip {}
    set in {}
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 1e-9}]
        set e [expr {0.01 * sin(2.0 * 3.141592653589793 * 1e6 * $t)}]
        set i [expr {$e / (50.0 + $load_ohm)}]
        lappend times $t
        lappend vp [expr {$i * $load_ohm}]
        lappend vn [expr {-$i * $load_ohm}]
        lappend ip [expr {-$i}]
        lappend in $i
    }
    lassign [measure::port_phasors $times $vp $vn $ip $in 1e6 0.0 2e-6] v_port i_port
    return [measure::s11_db $v_port $i_port 100.0]
}
harness::check s11_port_matched {
    set value [port_case 50.0]
    if {$value > -40.0} { return "matched port reads $value dB" }
    return ok
}
harness::check s11_port_high {
    # 150 ohm a side is a 300 ohm port, reflecting a half
    harness::near [port_case 150.0] [expr {20.0 * log10(0.5)}] 0.01
}
harness::check s11_port_low {
    # 25 ohm a side is a 50 ohm port, reflecting a third
    harness::near [port_case 25.0] [expr {20.0 * log10(1.0 / 3.0)}] 0.01
}
harness::refuses s11_zero_current "*zero*" {
    measure::s11_db {1.0 0.0} {0.0 0.0} 100.0
}

# ------------------------------------------------------------------------------
# Wake time
# ------------------------------------------------------------------------------

set ends {400.0 650.0 900.0 1150.0 1400.0}

harness::check wake_settles_in_window_two {
    harness::near [measure::wake_ns $ends {-5.0 -0.3 0.05 0.02 0.0} 0.0] 650.0 1e-9
}
harness::check wake_late_window_high {
    harness::near [measure::wake_ns $ends {-3.0 0.6 0.0 0.05 0.0} 0.0] 900.0 1e-9
}
harness::check wake_late_window_low {
    harness::near [measure::wake_ns $ends {-3.0 -0.6 0.0 -0.05 0.0} 0.0] 900.0 1e-9
}
harness::check wake_counts_from_enable {
    harness::near [measure::wake_ns $ends {-0.2 0.0 0.0 0.0 0.0} 20.0] 380.0 1e-9
}
harness::refuses wake_slow_recovery "*not settled*" {
    # the gain recovers by 0.7 of its error in each window and is still moving
    set gains {}
    foreach k {1 2 3 4 5} { lappend gains [expr {20.0 * log10(1.0 - 0.5 * pow(0.7, $k))}] }
    measure::wake_ns $ends $gains 0.0
}
harness::refuses wake_one_bank_low "*not settled*" {
    # bank B (windows 2 and 4) 2 dB low, bank A right
    measure::wake_ns $ends {0.0 -2.0 0.0 -2.0 0.0} 0.0
}
harness::refuses wake_too_few_windows "*five*" {
    measure::wake_ns {400.0 650.0 900.0} {0.0 0.0 0.0} 0.0
}

# ------------------------------------------------------------------------------
# Trim choice
# ------------------------------------------------------------------------------

harness::check trim_rising_codes {
    if {[measure::trim_choice {10 14 20 28 40 56 80 112} 30.0] != 3} { return "wrong code" }
    return ok
}
harness::check trim_falling_codes {
    if {[measure::trim_choice {112 80 56 40 28 20 14 10} 30.0] != 4} { return "wrong code" }
    return ok
}
harness::refuses trim_end_code "*end code*" {
    measure::trim_choice {10 14 20 28 40 56 80 112} 150.0
}
harness::refuses trim_end_code_zero "*end code 0*" {
    measure::trim_choice {10 14 20 28 40 56 80 112} 9.0
}
harness::refuses trim_end_code_seven "*end code 7*" {
    measure::trim_choice {10 14 20 28 40 56 80 112} 100.0
}
harness::refuses trim_garbled "*no valid Gm*" {
    measure::trim_choice {10 14 abc 28 40 56 80 112} 30.0
}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

set cases [file join $here cases]
harness::check read_good_file {
    set columns [measure::read_columns [file join $cases waveform_good.txt]]
    set v [measure::column $columns v(out)]
    if {[lindex $v 2] != 0.25} { return "third value [lindex $v 2]" }
    return ok
}
harness::refuses read_missing_file "*missing*" {
    measure::read_columns [file join $cases no_such_file.txt]
}
harness::refuses read_garbled_file "*holds*" {
    measure::read_columns [file join $cases waveform_garbled.txt]
}
harness::refuses read_short_row "*fields*" {
    measure::read_columns [file join $cases waveform_short_row.txt]
}
harness::refuses read_missing_vector "*no vector*" {
    measure::column [measure::read_columns [file join $cases waveform_good.txt]] v(in)
}

harness::finish measure

# ==============================================================================
# combine_test.tcl  known-answer tests of window reading and trim target
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. tools measure.tcl]
source [file join $here .. tools combine.tcl]

# ------------------------------------------------------------------------------
# Window ends
# ------------------------------------------------------------------------------

set times  {0 50 60 100 110 340 360 470 480 590 610}
set az_a   {1  1  1   1   0   0   0   0   0   0   0}
set sample {0  1  0   0   0   0   1   1   0   0   1}

harness::check windows_after_first_start {
    set windows [combine::windows $times $sample $az_a 0.5]
    if {[llength $windows] != 2} { return "windows $windows" }
    lassign $windows first second
    set expected {105 350 350 600}
    foreach value [concat $first $second] reference $expected {
        if {abs($value - $reference) > 1e-9} { return "windows $windows" }
    }
    return ok
}
harness::refuses windows_no_start "*never falls*" {
    combine::windows $times $sample {1 1 1 1 1 1 1 1 1 1 1} 0.5
}

# ------------------------------------------------------------------------------
# Combined I/Q
# ------------------------------------------------------------------------------

# Each output holds its reset level until 10 ns and its result from 40 ns. The
# reset levels differ between the legs, as amplifier offsets make them, and
# only the change of each output counts.
proc step {reset result} { return [list $reset $reset $result $result] }
set columns [dict create time {0 10e-9 40e-9 1e-6}]
foreach {name reset result} {
    v(out_m_ip_a) 0.61 0.81 v(out_m_in_a) 0.58 0.58 v(out_m_qp_a) 0.60 0.60 v(out_m_qn_a) 0.62 0.67
    v(out_n_ip_a) 0.55 0.65 v(out_n_in_a) 0.57 0.57 v(out_n_qp_a) 0.60 0.60 v(out_n_qn_a) 0.60 0.60
    v(out_m_ip_b) 0.60 0.50 v(out_m_in_b) 0.63 0.83 v(out_m_qp_b) 0.60 0.60 v(out_m_qn_b) 0.60 0.60
    v(out_n_ip_b) 0.60 0.60 v(out_n_in_b) 0.60 0.60 v(out_n_qp_b) 0.60 0.60 v(out_n_qn_b) 0.60 0.60
} { dict set columns $name [step $reset $result] }
set span {5e-9 100e-9}

harness::check window_iq_bank_a_main {
    lassign [combine::window_iq $columns 1 $span 60e-9 0] i q
    if {abs($i - 0.20) > 1e-9 || abs($q + 0.05) > 1e-9} { return "i $i q $q" }
    return ok
}
harness::check window_iq_bank_a_combined {
    lassign [combine::window_iq $columns 1 $span 60e-9 1] i q
    set expected [expr {0.20 + $combine::nc_weight * 0.10}]
    if {abs($i - $expected) > 1e-9} { return "i $i, expected $expected" }
    return ok
}
harness::check window_iq_bank_b {
    lassign [combine::window_iq $columns 2 $span 60e-9 1] i q
    if {abs($i + 0.30) > 1e-9 || abs($q) > 1e-9} { return "i $i q $q" }
    return ok
}
harness::check window_iq_ignores_reset_offset {
    # bank A's legs reset 30 mV apart; a flat result gives no output
    set flat [dict create time {0 1e-6}]
    foreach leg {ip in qp qn} {
        foreach path {m n} {
            dict set flat v(out_${path}_${leg}_a) [list [expr {$leg eq "ip" ? 0.63 : 0.60}] [expr {$leg eq "ip" ? 0.63 : 0.60}]]
        }
    }
    lassign [combine::window_iq $flat 1 $span 60e-9 1] i q
    if {abs($i) > 1e-12 || abs($q) > 1e-12} { return "i $i q $q" }
    return ok
}
harness::check window_iq_reset_before_start {
    # I+ ramps 10 mV per ns from the window start, so a reset sample taken
    # after the start instead of before it reads 10 mV less
    set ramp [dict create time {0 5e-9 25e-9 1e-6}]
    foreach leg {ip in qp qn} {
        foreach path {m n} {
            dict set ramp v(out_${path}_${leg}_a) {0.6 0.6 0.6 0.6}
        }
    }
    dict set ramp v(out_m_ip_a) {0.6 0.6 0.8 0.8}
    lassign [combine::window_iq $ramp 1 $span 60e-9 0] i q
    harness::near $i 0.2 1e-9
}
harness::check window_iq_nc_alone {
    lassign [combine::window_iq $columns 1 $span 60e-9 nc] i q
    if {abs($i - 0.10) > 1e-9 || abs($q) > 1e-9} { return "i $i q $q" }
    return ok
}
harness::refuses window_iq_outside "*outside*" {
    combine::window_iq $columns 1 {5e-9 1e-6} 60e-9 1
}

# ------------------------------------------------------------------------------
# Window table and trim target
# ------------------------------------------------------------------------------

harness::check table_column_reads_generated_table {
    set codes [combine::table_column [file join $here .. rtl window_table.svh] r_code]
    if {[lindex $codes 0] != 0 || [lindex $codes 32] != 63} { return "codes $codes" }
    return ok
}
harness::refuses table_column_short "*expected 64*" {
    combine::table_column [file join $here cases window_table_short.svh] r_code
}
harness::refuses table_column_missing "*missing*" {
    combine::table_column [file join $here cases no_such_table.svh] r_code
}
harness::check trim_target_flat_window {
    set full [lrepeat 64 63]
    set expected [expr {1e3 / (abs($combine::nc_weight) * $combine::nc_delivered * 50.0)}]
    harness::near [combine::trim_target_ms $full $full 50.0 8.5 630.0] $expected 1e-6
}
harness::check trim_target_half_gm {
    # half the Gm code on every step needs twice the full-code Gm
    set full [lrepeat 64 63]
    set half [lrepeat 64 31.5]
    set expected [expr {2e3 / (abs($combine::nc_weight) * $combine::nc_delivered * 50.0)}]
    harness::near [combine::trim_target_ms $full $half 50.0 8.5 630.0] $expected 1e-6
}

harness::check trim_target_shaped_window {
    # Half the steps at code 63, half at code 9, Gm column equal to the R
    # code. Series conductances 1/68.5 and 1/128.5 S give a weighted ratio of
    # 1.42459; unit * r in place of unit / r gives 3.99.
    set r [concat [lrepeat 32 63] [lrepeat 32 9]]
    set expected [expr {1.42459e3 / (abs($combine::nc_weight) * $combine::nc_delivered * 50.0)}]
    harness::near [combine::trim_target_ms $r $r 50.0 8.5 630.0] $expected 1e-4
}
harness::check trim_target_shaped_series {
    # Same window with 20 ohm fixed and 700 ohm unit: conductances 1/81.11
    # and 1/147.78 S, ratio 1.43625. A higher series resistance raises the
    # target.
    set r [concat [lrepeat 32 63] [lrepeat 32 9]]
    set expected [expr {1.43625e3 / (abs($combine::nc_weight) * $combine::nc_delivered * 50.0)}]
    harness::near [combine::trim_target_ms $r $r 50.0 20.0 700.0] $expected 1e-4
}

# ------------------------------------------------------------------------------
# Offset removal
# ------------------------------------------------------------------------------

# A 10 mV tone turns 90 degrees a window; bank A carries an offset of
# (0.5, -0.3) mV and bank B one of (-0.2, 0.4) mV. Windows 5 (A) and 6 (B)
# carry no tone.
set tone_free {{10.5 -0.3} {-0.2 10.4} {-9.5 -0.3} {-0.2 -9.6} {0.5 -0.3} {-0.2 0.4}}

harness::check offsets_known_answer {
    lassign [combine::remove_offsets $tone_free {5 6}] corrected a b
    set expected {{10 0} {0 10} {-10 0} {0 -10} {0 0} {0 0}}
    foreach pair $corrected reference $expected {
        foreach value $pair wanted $reference {
            if {abs($value - $wanted) > 1e-9} { return "corrected $corrected" }
        }
    }
    if {$a ne {0.5 -0.3} || $b ne {-0.2 0.4}} { return "offsets $a, $b" }
    return ok
}
harness::check offsets_last_quiet_window {
    # two tone-free windows on bank A; the later one is read, in either order
    set iqs [linsert $tone_free end {0.7 -0.1}]
    foreach order {{5 6 7} {7 6 5}} {
        lassign [combine::remove_offsets $iqs $order] corrected a b
        if {$a ne {0.7 -0.1}} { return "order $order read bank A offset $a" }
    }
    return ok
}
harness::refuses offsets_no_bank_b "*no tone-free window on bank B*" {
    combine::remove_offsets $tone_free {5}
}
harness::refuses offsets_window_out_of_range "*not one of the 6 windows*" {
    combine::remove_offsets $tone_free {5 8}
}
harness::refuses offsets_garbled "*not a numeric pair*" {
    combine::remove_offsets {{1 2} {nan 1} {1 2}} {1 2}
}

# ------------------------------------------------------------------------------
# Cancellation by bank
# ------------------------------------------------------------------------------

harness::check cancellation_bank_a_worse {
    # bank B: 2.0 over 0.2 is 20 dB; bank A: 2.0 over 0.4 is 13.98 dB
    lassign [combine::cancellation_by_bank {2 1.0 0.1 0 3 2.0 0.4 0 4 1.0 0.1 0}] a b worst
    if {abs($a - 13.9794) > 1e-3 || abs($b - 20.0) > 1e-9 || abs($worst - $a) > 1e-12} { return "a $a b $b worst $worst" }
    return ok
}
harness::check cancellation_bank_b_worse {
    lassign [combine::cancellation_by_bank {2 2.0 0.4 0 3 1.0 0.1 0 5 1.0 0.1 0}] a b worst
    if {abs($a - 20.0) > 1e-9 || abs($b - 13.9794) > 1e-3 || abs($worst - $b) > 1e-12} { return "a $a b $b worst $worst" }
    return ok
}
harness::refuses cancellation_one_bank "*no window of bank B*" {
    combine::cancellation_by_bank {3 1.0 0.1 0 5 1.0 0.1 0}
}
harness::refuses cancellation_garbled "*not numeric*" {
    combine::cancellation_by_bank {2 1.0 abc 0 3 1.0 0.1 0}
}
harness::refuses cancellation_short_record "*records of 4*" {
    combine::cancellation_by_bank {2 1.0 0.1 0 3 1.0}
}
harness::refuses cancellation_zero_combined "*exactly zero*" {
    combine::cancellation_by_bank {2 1.0 0.0 0 3 1.0 0.1 0}
}

harness::finish combine

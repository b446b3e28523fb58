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

harness::check window_ends_after_first_start {
    set ends [combine::window_ends $times $sample $az_a 0.5]
    if {[llength $ends] != 2} { return "ends $ends" }
    if {abs([lindex $ends 0] - 350) > 1e-9 || abs([lindex $ends 1] - 600) > 1e-9} { return "ends $ends" }
    return ok
}
harness::refuses window_ends_no_start "*never falls*" {
    combine::window_ends $times $sample {1 1 1 1 1 1 1 1 1 1 1} 0.5
}

# ------------------------------------------------------------------------------
# Combined I/Q
# ------------------------------------------------------------------------------

proc flat {value} { return [list $value $value] }
set columns [dict create time {0 1e-6}]
foreach {name value} {
    v(out_m_ip_a) 0.70 v(out_m_in_a) 0.50 v(out_m_qp_a) 0.60 v(out_m_qn_a) 0.65
    v(out_n_ip_a) 0.55 v(out_n_in_a) 0.45 v(out_n_qp_a) 0.60 v(out_n_qn_a) 0.60
    v(out_m_ip_b) 0.50 v(out_m_in_b) 0.80 v(out_m_qp_b) 0.60 v(out_m_qn_b) 0.60
    v(out_n_ip_b) 0.60 v(out_n_in_b) 0.60 v(out_n_qp_b) 0.60 v(out_n_qn_b) 0.60
} { dict set columns $name [flat $value] }

harness::check window_iq_bank_a_main {
    lassign [combine::window_iq $columns 1 100e-9 60e-9 0] i q
    if {abs($i - 0.20) > 1e-9 || abs($q + 0.05) > 1e-9} { return "i $i q $q" }
    return ok
}
harness::check window_iq_bank_a_combined {
    lassign [combine::window_iq $columns 1 100e-9 60e-9 1] i q
    set expected [expr {0.20 + $combine::nc_weight * 0.10}]
    if {abs($i - $expected) > 1e-9} { return "i $i, expected $expected" }
    return ok
}
harness::check window_iq_bank_b {
    lassign [combine::window_iq $columns 2 100e-9 60e-9 1] i q
    if {abs($i + 0.30) > 1e-9 || abs($q) > 1e-9} { return "i $i q $q" }
    return ok
}
harness::refuses window_iq_outside "*outside*" {
    combine::window_iq $columns 1 1e-6 60e-9 1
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
    set expected [expr {1e3 / (abs($combine::nc_weight) * 50.0)}]
    harness::near [combine::trim_target_ms $full $full 50.0 8.5 630.0] $expected 1e-6
}
harness::check trim_target_half_gm {
    # half the Gm code on every step needs twice the full-code Gm
    set full [lrepeat 64 63]
    set half [lrepeat 64 31.5]
    set expected [expr {2e3 / (abs($combine::nc_weight) * 50.0)}]
    harness::near [combine::trim_target_ms $full $half 50.0 8.5 630.0] $expected 1e-6
}

harness::finish combine

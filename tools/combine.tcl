# ==============================================================================
# combine.tcl  combined I/Q samples of the main and NC paths
# ==============================================================================

package require Tcl 8.6

namespace eval combine {
    # Output combination main + weight * nc. The NC path inverts the signal
    # against the main path and keeps the R(t) noise in phase, so a negative
    # weight adds the signals and subtracts that noise.
    variable nc_weight -1.2
}

# Window ends from the hold strobe: SAMPLE rises as each window ends and its
# bank starts to hold. The first window starts at the first fall of AZ_A, and
# no earlier rise counts.
proc combine::window_ends {times sample az_a level} {
    set starts [measure::crossings $times $az_a $level fall]
    if {[llength $starts] == 0} { error "AZ_A never falls, so no window started" }
    set first_start [lindex $starts 0]
    set ends {}
    foreach t [measure::crossings $times $sample $level rise] {
        if {$t > $first_start} { lappend ends $t }
    }
    if {[llength $ends] == 0} { error "SAMPLE never rises after the first window" }
    return $ends
}

# I and Q of one window, read from its bank in the middle of the hold.
# Window 1 integrates on bank A, window 2 on bank B, and so on.
proc combine::window_iq {columns window window_end hold_delay {use_nc 1}} {
    variable nc_weight
    set bank [expr {$window % 2 ? "a" : "b"}]
    set times [measure::column $columns time]
    set instant [expr {$window_end + $hold_delay}]
    foreach path {m n} {
        foreach leg {ip in qp qn} {
            set value($path,$leg) [measure::sample $times [measure::column $columns v(out_${path}_${leg}_${bank})] $instant]
        }
    }
    set i [expr {$value(m,ip) - $value(m,in)}]
    set q [expr {$value(m,qp) - $value(m,qn)}]
    if {$use_nc} {
        set i [expr {$i + $nc_weight * ($value(n,ip) - $value(n,in))}]
        set q [expr {$q + $nc_weight * ($value(n,qp) - $value(n,qn))}]
    }
    return [list $i $q]
}

# ------------------------------------------------------------------------------
# Trim target
# ------------------------------------------------------------------------------

# Reads one code column (r_code or g_code) of the generated window table.
proc combine::table_column {path function} {
    if {![file readable $path]} { error "window table $path is missing" }
    set file [open $path r]
    set text [read $file]
    close $file
    set codes {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^function .* $function " $line]} { set inside 1; continue }
        if {$inside && [regexp {^endfunction} $line]} { break }
        if {$inside && [regexp "6'd(\[0-9\]+)\\s*:\\s*$function\\s*=\\s*6'd(\[0-9\]+);" $line -> step code]} {
            lappend codes $code
        }
    }
    if {[llength $codes] != 64} { error "window table $path holds [llength $codes] codes of $function, expected 64" }
    return $codes
}

# Full-code Gm that nulls the R(t) noise of one window after combination.
# Each step's main current weighs the Gm that the NC path gives against it:
# the residual is the sum of g(n) (1 - |w| Rs Gm(n)), with g(n) the step's
# series conductance from the source.
proc combine::trim_target_ms {r_codes g_codes source_ohm fixed_ohm unit_ohm} {
    variable nc_weight
    set weighted 0.0
    set total    0.0
    foreach r $r_codes g $g_codes {
        if {$r == 0} { continue }
        set conductance [expr {1.0 / ($source_ohm + $fixed_ohm + $unit_ohm / double($r))}]
        set weighted [expr {$weighted + $conductance * $g / 63.0}]
        set total    [expr {$total + $conductance}]
    }
    if {$total == 0.0 || $weighted == 0.0} { error "window table has no conducting step" }
    return [expr {1e3 * $total / (abs($nc_weight) * $source_ohm * $weighted)}]
}

# ==============================================================================
# combine.tcl  combined I/Q samples of the main and NC paths
# ==============================================================================

package require Tcl 8.6

namespace eval combine {
    # Output combination main + weight * nc. The NC path inverts the signal
    # against the main path and keeps the R(t) noise in phase, so a negative
    # weight adds the signals and subtracts that noise.
    variable nc_weight -1.7

    # Reset sample, 1 ns before the window starts, at the end of auto-zero
    variable reset_delay -1e-9

    # Share of the gm_dac block's full-code Gm that reaches the NC integrators
    # in the receiver. The cancellation runs at tt, slow and fast showed 0.6 to
    # 0.75 of the block figure, through Cc, the NC mixer and the virtual ground
    # (the cause is open, see doc/failures/gm_dac-in-circuit-gm.rst).
    variable nc_delivered 0.68
}

# Windows as {start end} pairs. The first window starts at the first fall of
# AZ_A. SAMPLE rises as each window ends and its bank starts to hold, and the
# next window starts at that same step-0 edge. No rise before the first
# window counts.
proc combine::windows {times sample az_a level} {
    set starts [measure::crossings $times $az_a $level fall]
    if {[llength $starts] == 0} { error "AZ_A never falls, so no window started" }
    set start [lindex $starts 0]
    set windows {}
    foreach t [measure::crossings $times $sample $level rise] {
        if {$t <= $start} { continue }
        lappend windows [list $start $t]
        set start $t
    }
    if {[llength $windows] == 0} { error "SAMPLE never rises after the first window" }
    return $windows
}

# I and Q of one window, by correlated double sampling of each output: its
# auto-zero level just before the window starts is taken from its level in the
# middle of the hold. The difference removes each integrator's own reset
# level, which differs between the legs of a pair by the amplifiers' offsets.
# The reset sample is taken before the auto-zero switch opens, because in
# step 0 the Gm reset already couples the antenna into the NC integrators.
# Window 1 integrates on bank A, window 2 on bank B, and so on.
proc combine::window_iq {columns window span hold_delay {use_nc 1}} {
    variable nc_weight
    variable reset_delay
    lassign $span start end
    set bank [expr {$window % 2 ? "a" : "b"}]
    set times [measure::column $columns time]
    set reference [expr {$start + $reset_delay}]
    set instant   [expr {$end + $hold_delay}]
    foreach path {m n} {
        foreach leg {ip in qp qn} {
            set wave [measure::column $columns v(out_${path}_${leg}_${bank})]
            set value($path,$leg) [expr {[measure::sample $times $wave $instant] - [measure::sample $times $wave $reference]}]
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
# the residual is the sum of g(n) (1 - |w| d Rs Gm(n)), with g(n) the step's
# series conductance from the source and d the delivered share.
proc combine::trim_target_ms {r_codes g_codes source_ohm fixed_ohm unit_ohm} {
    variable nc_weight
    variable nc_delivered
    set weighted 0.0
    set total    0.0
    foreach r $r_codes g $g_codes {
        if {$r == 0} { continue }
        set conductance [expr {1.0 / ($source_ohm + $fixed_ohm + $unit_ohm / double($r))}]
        set weighted [expr {$weighted + $conductance * $g / 63.0}]
        set total    [expr {$total + $conductance}]
    }
    if {$total == 0.0 || $weighted == 0.0} { error "window table has no conducting step" }
    return [expr {1e3 * $total / (abs($nc_weight) * $nc_delivered * $source_ohm * $weighted)}]
}

# ==============================================================================
# combine.tcl  combined I/Q samples of the main and NC paths
# ==============================================================================

package require Tcl 8.6

namespace eval combine {
    # Output combination main + weight * nc. The NC path inverts the signal
    # against the main path and keeps the R(t) noise in phase, so a negative
    # weight adds the signals and subtracts that noise. Its size sets the Gm
    # that cancels, and with it the power of the self-biased Gm cells.
    variable nc_weight -2.5

    # Reset sample, 1 ns before the window starts, at the end of auto-zero
    variable reset_delay -1e-9

    # Share of the gm_dac block's full-code Gm that reaches the NC integrators
    # in the receiver, as the first cancellation run of the self-biased
    # gm_dac read it (doc/failures/gm_dac-in-circuit-gm.rst). The cancellation
    # runs on the drawn core print 0.96 to 0.99 as nc_delivered. The target
    # keeps 0.91, a 7 % shift against trim steps of up to 1.4 times.
    variable nc_delivered 0.91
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
# Window 1 integrates on bank A, window 2 on bank B, and so on. Paths are
# 0 for the main output alone, 1 for the combination and nc for the NC
# output alone, unweighted.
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
    if {$use_nc eq "nc"} {
        return [list [expr {$value(n,ip) - $value(n,in)}] [expr {$value(n,qp) - $value(n,qn)}]]
    }
    set i [expr {$value(m,ip) - $value(m,in)}]
    set q [expr {$value(m,qp) - $value(m,qn)}]
    if {$use_nc} {
        set i [expr {$i + $nc_weight * ($value(n,ip) - $value(n,in))}]
        set q [expr {$q + $nc_weight * ($value(n,qp) - $value(n,qn))}]
    }
    return [list $i $q]
}

# Offset removal. The drawn core leaves each bank a fixed differential output
# offset of a few tenths of a mV, which would add to a tone's I/Q as the tone
# turns from window to window. Each bank's offset is read in its last window
# that carries no tone and taken from every window of that bank. iqs holds
# one {i q} pair per window from window 1, and quiet the numbers of the
# tone-free windows. Returns the corrected pairs and the offsets of banks A
# and B.
proc combine::remove_offsets {iqs quiet} {
    set count [llength $iqs]
    foreach pair $iqs {
        if {[llength $pair] != 2 || [catch {expr {[lindex $pair 0] + [lindex $pair 1]}}]} {
            error "window I/Q '$pair' is not a numeric pair"
        }
    }
    foreach window $quiet {
        if {![string is integer -strict $window] || $window < 1 || $window > $count} {
            error "tone-free window '$window' is not one of the $count windows"
        }
    }
    foreach window [lsort -integer $quiet] {
        set offset([expr {$window % 2 ? "a" : "b"}]) [lindex $iqs [expr {$window - 1}]]
    }
    foreach bank {a b} {
        if {![info exists offset($bank)]} { error "no tone-free window on bank [string toupper $bank]" }
    }
    set corrected {}
    set window 1
    foreach pair $iqs {
        lassign $offset([expr {$window % 2 ? "a" : "b"}]) i0 q0
        lassign $pair i q
        lappend corrected [list [expr {$i - $i0}] [expr {$q - $q0}]]
        incr window
    }
    return [list $corrected $offset(a) $offset(b)]
}

# Cancellation of each bank in dB, and the worse of the two, from records of
# window, main and combined magnitude (and further values) read from windows
# of both banks. Odd windows are bank A. Each bank's figure is its summed
# main magnitude over its summed combined magnitude.
proc combine::cancellation_by_bank {results {stride 4}} {
    set main(a) 0.0; set main(b) 0.0
    set combined(a) 0.0; set combined(b) 0.0
    set count(a) 0; set count(b) 0
    foreach record [lsplit $results $stride] {
        lassign $record window m c
        foreach value [list $window $m $c] {
            if {![string is double -strict $value]} { error "cancellation record $record is not numeric" }
        }
        set bank [expr {$window % 2 ? "a" : "b"}]
        set main($bank)     [expr {$main($bank) + $m}]
        set combined($bank) [expr {$combined($bank) + $c}]
        incr count($bank)
    }
    set figures {}
    foreach bank {a b} {
        if {$count($bank) == 0} { error "no window of bank [string toupper $bank] was read" }
        if {$combined($bank) <= 0.0} { error "combined output of bank [string toupper $bank] is exactly zero" }
        lappend figures [expr {20.0 * log10($main($bank) / $combined($bank))}]
    }
    lappend figures [expr {min([lindex $figures 0], [lindex $figures 1])}]
    return $figures
}

proc combine::lsplit {values stride} {
    if {[llength $values] == 0 || [llength $values] % $stride != 0} {
        error "expected records of $stride values, got [llength $values] values"
    }
    set records {}
    for {set k 0} {$k < [llength $values]} {incr k $stride} {
        lappend records [lrange $values $k [expr {$k + $stride - 1}]]
    }
    return $records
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

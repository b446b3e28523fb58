# ==============================================================================
# measure.tcl  waveform measurements of the front-end benches
# ==============================================================================

package require Tcl 8.6

namespace eval measure {
    variable pi 3.141592653589793
}

# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# one header line of vector names, then one row of numbers per time point.
proc measure::read_columns {path} {
    if {![file readable $path]} { error "waveform file $path is missing" }
    set file [open $path r]
    set header [gets $file]
    set names {}
    foreach name $header { lappend names [string tolower $name] }
    if {[llength $names] < 2} { close $file; error "waveform file $path has no header" }
    foreach name $names { set column($name) {} }
    set row 1
    while {[gets $file line] >= 0} {
        incr row
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != [llength $names]} {
            close $file
            error "waveform file $path line $row has [llength $line] fields, expected [llength $names]"
        }
        foreach name $names value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                close $file
                error "waveform file $path line $row holds '$value'"
            }
            lappend column($name) $value
        }
    }
    close $file
    if {[llength $column([lindex $names 0])] < 2} { error "waveform file $path holds no data" }
    return [array get column]
}

proc measure::column {columns name} {
    set name [string tolower $name]
    if {![dict exists $columns $name]} { error "waveform has no vector $name" }
    return [dict get $columns $name]
}

# ------------------------------------------------------------------------------
# Sampling and spectra
# ------------------------------------------------------------------------------

# Linear interpolation of a waveform at one instant.
proc measure::sample {times values instant} {
    set last [expr {[llength $times] - 1}]
    if {$instant < [lindex $times 0] || $instant > [lindex $times $last]} {
        error "sample time $instant lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $instant} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
}

# Complex amplitude {re im} of one frequency over [start, stop], by the
# trapezoid rule on the simulator's own (uneven) time points.
proc measure::phasor {times values frequency start stop} {
    variable pi
    if {$stop <= $start} { error "phasor interval is empty" }
    set re 0.0
    set im 0.0
    set previous {}
    set covered 0.0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} { continue }
        set angle [expr {2.0 * $pi * $frequency * $t}]
        set c [expr {$v * cos($angle)}]
        set s [expr {-$v * sin($angle)}]
        if {$previous ne ""} {
            lassign $previous tp cp sp
            set dt [expr {$t - $tp}]
            set re [expr {$re + 0.5 * ($c + $cp) * $dt}]
            set im [expr {$im + 0.5 * ($s + $sp) * $dt}]
            set covered [expr {$covered + $dt}]
        }
        set previous [list $t $c $s]
    }
    set span [expr {$stop - $start}]
    if {$covered < 0.99 * $span} { error "waveform covers only [expr {$covered / $span}] of the phasor interval" }
    return [list [expr {2.0 * $re / $covered}] [expr {2.0 * $im / $covered}]]
}

proc measure::magnitude {complex} {
    lassign $complex re im
    return [expr {hypot($re, $im)}]
}

proc measure::db {ratio} {
    if {$ratio <= 0.0} { error "ratio $ratio has no decibel value" }
    return [expr {20.0 * log10($ratio)}]
}

# Mean of a waveform over [start, stop], trapezoid rule.
proc measure::mean {times values start stop} {
    set sum 0.0
    set covered 0.0
    set previous {}
    foreach t $times v $values {
        if {$t < $start || $t > $stop} { continue }
        if {$previous ne ""} {
            lassign $previous tp vp
            set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
            set covered [expr {$covered + $t - $tp}]
        }
        set previous [list $t $v]
    }
    if {$covered < 0.99 * ($stop - $start)} { error "waveform does not cover the averaging interval" }
    return [expr {$sum / $covered}]
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Times at which a waveform crosses a level in the given direction (rise or fall).
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} { error "direction $direction is neither rise nor fall" }
    set found {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne ""} {
            lassign $previous tp vp
            set up   [expr {$vp < $level && $v >= $level}]
            set down [expr {$vp > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
            }
        }
        set previous [list $t $v]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Front-end figures
# ------------------------------------------------------------------------------

# Differential port phasors at one frequency, from the two sides' port
# voltages and the currents of their sources. Each source's current flows out
# of the port, so the port current is its negative, and the differential
# current is half the difference of the sides.
proc measure::port_phasors {times vp vn ip in frequency start stop} {
    set v_diff {}
    set i_diff {}
    foreach a $vp b $vn c $ip d $in {
        lappend v_diff [expr {$a - $b}]
        lappend i_diff [expr {(-$c + $d) / 2.0}]
    }
    return [list [phasor $times $v_diff $frequency $start $stop] [phasor $times $i_diff $frequency $start $stop]]
}

# Differential input reflection from the port phasors of voltage and current.
proc measure::s11_db {voltage current reference_ohm} {
    lassign $voltage vr vi
    lassign $current ir ii
    set denominator [expr {$ir * $ir + $ii * $ii}]
    if {$denominator == 0.0} { error "port current is zero" }
    set zr [expr {($vr * $ir + $vi * $ii) / $denominator}]
    set zi [expr {($vi * $ir - $vr * $ii) / $denominator}]
    set nr [expr {$zr - $reference_ohm}]
    set dr [expr {$zr + $reference_ohm}]
    set gamma [expr {hypot($nr, $zi) / hypot($dr, $zi)}]
    return [db $gamma]
}

# Wake time: the end of the first window from which every later window, of
# either bank, lies within tolerance of the settled gain. The last window is
# taken as settled only when the last three windows agree within settle_db,
# so a gain that is still moving, or one bank that is off, is refused.
proc measure::wake_ns {window_ends gains_db enable_ns {tolerance_db 0.5} {settle_db 0.1}} {
    set count [llength $gains_db]
    if {$count < 5 || [llength $window_ends] != $count} { error "wake needs five or more windows with their end times" }
    set settled [lindex $gains_db end]
    foreach k {3 2} {
        set other [lindex $gains_db end-[expr {$k - 1}]]
        if {abs($other - $settled) > $settle_db} {
            error [format "gain has not settled: window %d differs from the last by %.3f dB" [expr {$count - $k + 1}] [expr {$other - $settled}]]
        }
    }
    set first $count
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $gains_db $k] - $settled) > $tolerance_db} { break }
        set first $k
    }
    return [expr {[lindex $window_ends $first] - $enable_ns}]
}

# Trim choice: the code whose full-code Gm lies nearest the target on a log
# scale. An end code means the trim range does not span this corner.
proc measure::trim_choice {gm_by_code target} {
    if {[llength $gm_by_code] < 3} { error "trim search needs three or more codes" }
    set best -1
    set best_error 1e9
    set code 0
    foreach gm $gm_by_code {
        if {![string is double -strict $gm] || $gm <= 0.0} { error "trim code $code has no valid Gm" }
        set error [expr {abs(log($gm / $target))}]
        if {$error < $best_error} { set best $code; set best_error $error }
        incr code
    }
    if {$best == 0 || $best == [llength $gm_by_code] - 1} {
        error "trim search ends on end code $best, so the range does not span this corner"
    }
    return $best
}

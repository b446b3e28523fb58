#!/usr/bin/env tclsh
# ==============================================================================
# window_table.tcl  FA window code tables for both DACs
# ==============================================================================

# The R DAC is a binary conductance DAC in series with the source, so its
# levels are compressed. The table is searched on the levels of all three
# corners at once: stopband 16 to 18 MHz, in-band droop at 2 MHz, and the
# mean-to-peak conductance ratio that sets the input match.

package require Tcl 8.6

# ------------------------------------------------------------------------------
# Design targets
# ------------------------------------------------------------------------------

set steps          64
set step_ns        [expr {1000.0 / 256.0}]
set source_ohm     50.0
set stop_mhz       {16.0 16.5 17.0 17.5 18.0}
set pass_mhz       0.5
set droop_mhz      2.0
set droop_max_db   1.5
set ratio_min      0.50
set full_code      63

# Corner levels: unit branch resistance (unit resistor and its switch share)
# and the fixed series resistance (mixer switch, virtual ground, wiring).
set corners {
    tt    {unit_ohm 630.0 fixed_ohm 8.5}
    slow  {unit_ohm 700.0 fixed_ohm 10.0}
    fast  {unit_ohm 570.0 fixed_ohm 7.5}
}

# ------------------------------------------------------------------------------
# Levels and response
# ------------------------------------------------------------------------------

proc conductance {code unit fixed} {
    global source_ohm
    if {$code == 0} { return 0.0 }
    return [expr {1.0 / ($source_ohm + $fixed + $unit / double($code))}]
}

proc response {levels mhz} {
    global step_ns
    set pi  3.141592653589793
    set re  0.0
    set im  0.0
    set n   0
    foreach g $levels {
        set phase [expr {2.0 * $pi * $mhz * 1e-3 * ($n + 0.5) * $step_ns}]
        set re    [expr {$re + $g * cos($phase)}]
        set im    [expr {$im - $g * sin($phase)}]
        incr n
    }
    set x [expr {$pi * $mhz * 1e-3 * $step_ns}]
    set hold [expr {$x == 0.0 ? 1.0 : sin($x) / $x}]
    return [expr {hypot($re, $im) * abs($hold)}]
}

proc full_table {half} {
    # half holds steps 1..32; the window is symmetric about step 32
    set table [list 0]
    lappend table {*}$half
    for {set k 31} {$k >= 1} {incr k -1} {
        lappend table [lindex $half [expr {$k - 1}]]
    }
    return $table
}

proc figures {half} {
    global corners stop_mhz pass_mhz droop_mhz full_code
    set table [full_table $half]
    set worst_rejection 1e9
    set worst_droop     0.0
    set worst_ratio     1e9
    foreach {name levels_of} $corners {
        dict with levels_of {}
        set levels {}
        foreach code $table { lappend levels [conductance $code $unit_ohm $fixed_ohm] }
        set pass [response $levels $pass_mhz]
        foreach f $stop_mhz {
            set rejection [expr {20.0 * log10($pass / max([response $levels $f], 1e-30))}]
            set worst_rejection [expr {min($worst_rejection, $rejection)}]
        }
        set droop [expr {20.0 * log10([response $levels 0.0] / [response $levels $droop_mhz])}]
        set worst_droop [expr {max($worst_droop, $droop)}]
        set sum 0.0
        foreach g $levels { set sum [expr {$sum + $g}] }
        set ratio [expr {$sum / [llength $levels] / [conductance $full_code $unit_ohm $fixed_ohm]}]
        set worst_ratio [expr {min($worst_ratio, $ratio)}]
    }
    return [list $worst_rejection $worst_droop $worst_ratio]
}

proc cost {half weight} {
    global droop_max_db ratio_min
    lassign [figures $half] rejection droop ratio
    set penalty 0.0
    if {$droop > $droop_max_db} { set penalty [expr {$penalty + $weight * ($droop - $droop_max_db)}] }
    if {$ratio < $ratio_min}    { set penalty [expr {$penalty + 10.0 * $weight * ($ratio_min - $ratio)}] }
    return [expr {-$rejection + $penalty}]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Several raised-cosine powers serve as starts, each mapped to the tt levels
# and descended one code at a time; the best feasible result is kept. The
# search is deterministic.
proc start_table {power} {
    global full_code
    set half {}
    set peak [conductance $full_code 630.0 8.5]
    for {set k 1} {$k <= 32} {incr k} {
        set shape  [expr {pow(0.5 - 0.5 * cos(2.0 * 3.141592653589793 * $k / 64.0), $power)}]
        set target [expr {$shape * $peak}]
        set best 1
        set best_error 1e9
        for {set code 1} {$code <= $full_code} {incr code} {
            set error [expr {abs([conductance $code 630.0 8.5] - $target)}]
            if {$error < $best_error} { set best $code; set best_error $error }
        }
        lappend half $best
    }
    lset half 31 $full_code
    return $half
}

# The constraint weight grows in stages, so that the search first finds a deep
# stopband and then walks it back inside the droop and match limits.
proc descend {half} {
    global full_code
    foreach weight {10 30 100 300 1000 3000 10000} {
        set current [cost $half $weight]
        for {set pass 0} {$pass < 200} {incr pass} {
            set improved 0
            for {set k 0} {$k < 31} {incr k} {
                foreach {move next} {1 0 -1 0 2 0 -2 0 4 0 -4 0 1 1 -1 -1 1 -1 -1 1} {
                    set trial $half
                    set code  [expr {[lindex $half $k] + $move}]
                    set other [expr {[lindex $half [expr {$k + 1}]] + $next}]
                    if {$code < 1 || $code > $full_code || $other < 1 || $other > $full_code} { continue }
                    lset trial $k $code
                    if {$k < 30} { lset trial [expr {$k + 1}] $other }
                    set value [cost $trial $weight]
                    if {$value < $current - 1e-9} {
                        set half    $trial
                        set current $value
                        set improved 1
                    }
                }
            }
            if {!$improved} { break }
        }
    }
    return $half
}

set best_half {}
set best_cost 1e9
foreach power {0.35 0.5 0.7 1.0 1.4} {
    set half  [descend [start_table $power]]
    set value [cost $half 10000]
    if {$value < $best_cost} { set best_half $half; set best_cost $value }
}
set half $best_half

# ------------------------------------------------------------------------------
# Gm column
# ------------------------------------------------------------------------------

# Gm follows the total series conductance from the antenna node to the
# virtual ground, so the noise-cancelling current keeps the main window shape.
set r_table [full_table $half]
set g_table {}
set g_full [expr {1.0 / (8.5 + 630.0 / $full_code)}]
foreach code $r_table {
    if {$code == 0} { lappend g_table 0; continue }
    set g [expr {1.0 / (8.5 + 630.0 / double($code))}]
    lappend g_table [expr {max(1, int(round($full_code * $g / $g_full)))}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

lassign [figures $half] rejection droop ratio
set out [lindex $argv 0]
if {$out eq ""} { set out rtl/window_table.svh }
set file [open $out w]
puts $file "// =============================================================================="
puts $file "// window_table.svh  FA window codes, generated by tools/window_table.tcl"
puts $file "// =============================================================================="
puts $file ""
puts $file [format "// Levels model: worst rejection %.1f dB over 16 to 18 MHz, droop %.2f dB" $rejection $droop]
puts $file [format "// at 2 MHz, mean-to-peak conductance %.3f, over the corners tt, slow, fast." $ratio]
foreach {function table} [list r_code $r_table g_code $g_table] {
    puts $file ""
    puts $file "function automatic logic \[5:0\] $function (input logic \[5:0\] step);"
    puts $file "    case (step)"
    set n 0
    foreach code $table {
        puts $file [format "        6'd%-2d : %s = 6'd%d;" $n $function $code]
        incr n
    }
    puts $file "        default: $function = 6'd0;"
    puts $file "    endcase"
    puts $file "endfunction"
}
close $file
puts [format "rejection_db = %.2f" $rejection]
puts [format "droop_db = %.3f" $droop]
puts [format "ratio = %.4f" $ratio]
puts "r_table = $r_table"
puts "g_table = $g_table"

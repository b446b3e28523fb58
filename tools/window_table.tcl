#!/usr/bin/env tclsh
# ==============================================================================
# window_table.tcl  FA window code tables for both DACs
# ==============================================================================

# The R DAC is a binary conductance DAC in series with the source, so its
# levels are compressed. The table is searched on the levels of all three
# corners at once, for the stopband floor over 16 to 128 MHz, the rejection
# at 16 MHz, the in-band droop at 2 MHz and the mean-to-peak conductance
# ratio m that sets the input match.

package require Tcl 8.6

# ------------------------------------------------------------------------------
# Design targets
# ------------------------------------------------------------------------------

set steps          64
set step_ns        [expr {1000.0 / 256.0}]
set source_ohm     50.0
set stop_low_mhz   16.0
set stop_high_mhz  128.0
set stop_step_mhz  0.05
set pass_mhz       0.5
set droop_mhz      2.0
set floor_min_db   40.0
set at16_min_db    52.0
set droop_max_db   1.5
set ratio_min      0.50
set full_code      63

# Corner levels: unit branch resistance (63 times the extracted R DAC at full
# code, rf_core_dc) and the fixed series resistance (the extracted mixer switch
# with its wiring, 0.405 of the virtual-ground impedance at 0.5 MHz and 0.6 of
# it above 0.8 GHz, stability). The figures were typed in from those runs.
set corners {
    tt    {unit_ohm 532.0 fixed_ohm 10.5}
    slow  {unit_ohm 581.0 fixed_ohm 11.4}
    fast  {unit_ohm 501.0 fixed_ohm 11.0}
}
set typical [dict get $corners tt]

# ------------------------------------------------------------------------------
# Levels and response
# ------------------------------------------------------------------------------

proc conductance {code unit fixed} {
    global source_ohm
    if {$code == 0} { return 0.0 }
    return [expr {1.0 / ($source_ohm + $fixed + $unit / double($code))}]
}

# The table is symmetric about step 32, so its response is a cosine series
# about the window's centre: A(f) = g32 + 2 sum g(32 - k) cos(2 pi f k T),
# times the sample-and-hold of one step. Step 0 holds code 0.
proc basis {mhz} {
    global step_ns
    set pi   3.141592653589793
    set x    [expr {$pi * $mhz * 1e-3 * $step_ns}]
    set hold [expr {$x == 0.0 ? 1.0 : abs(sin($x) / $x)}]
    set row  {}
    for {set n 1} {$n <= 32} {incr n} {
        set weight [expr {$n == 32 ? 1.0 : 2.0 * cos(2.0 * $pi * $mhz * 1e-3 * (32 - $n) * $step_ns)}]
        lappend row [expr {$weight * $hold}]
    }
    return $row
}

proc amplitude {levels row} {
    set sum 0.0
    foreach g $levels b $row { set sum [expr {$sum + $g * $b}] }
    return $sum
}

# ------------------------------------------------------------------------------
# Frequency grid
# ------------------------------------------------------------------------------

# One basis column per half-table step, over the whole stopband grid, so that
# a change of one code updates every stopband point by one multiply-add.
set stop_mhz {}
set count [expr {int(round(($stop_high_mhz - $stop_low_mhz) / $stop_step_mhz))}]
for {set i 0} {$i <= $count} {incr i} {
    lappend stop_mhz [expr {$stop_low_mhz + $i * $stop_step_mhz}]
}
set stop_rows [lmap mhz $stop_mhz { basis $mhz }]
for {set n 0} {$n < 32} {incr n} {
    set column($n) [lmap row $stop_rows { lindex $row $n }]
}
set pass_row  [basis $pass_mhz]
set dc_row    [basis 0.0]
set droop_row [basis $droop_mhz]

# ------------------------------------------------------------------------------
# Figures of a half table
# ------------------------------------------------------------------------------

proc levels_of {half unit fixed} {
    return [lmap code $half { conductance $code $unit $fixed }]
}

# Stopband amplitudes of one corner, one entry per grid point.
proc stopband {levels} {
    global column
    set sum [lrepeat [llength $column(0)] 0.0]
    set n 0
    foreach g $levels {
        if {$g != 0.0} {
            set sum [lmap a $sum b $column($n) { expr {$a + $g * $b} }]
        }
        incr n
    }
    return $sum
}

# Worst figures over the corners: floor, 16 MHz, droop, m. The full table's
# mean counts step 0 and the mirrored steps 33 to 63.
proc figures_of {half stop_by_corner} {
    global corners pass_row dc_row droop_row full_code steps
    set floor 1e9
    set at16  1e9
    set droop 0.0
    set ratio 1e9
    foreach {name corner} $corners {
        dict with corner {}
        set levels [levels_of $half $unit_ohm $fixed_ohm]
        set pass   [amplitude $levels $pass_row]
        set peak   0.0
        foreach a [dict get $stop_by_corner $name] { set peak [expr {max($peak, abs($a))}] }
        set first  [lindex [dict get $stop_by_corner $name] 0]
        set floor  [expr {min($floor, 20.0 * log10($pass / max($peak, 1e-30)))}]
        set at16   [expr {min($at16, 20.0 * log10($pass / max(abs($first), 1e-30)))}]
        set droop  [expr {max($droop, 20.0 * log10([amplitude $levels $dc_row] / [amplitude $levels $droop_row]))}]
        set sum    [expr {2.0 * [tcl::mathop::+ {*}$levels] - [lindex $levels end]}]
        set ratio  [expr {min($ratio, $sum / $steps / [conductance $full_code $unit_ohm $fixed_ohm])}]
    }
    return [list $floor $at16 $droop $ratio]
}

# The search maximises the worse margin of floor and 16 MHz, with droop and
# m held by penalties of the given weight per dB and per 0.01 of m.
proc cost_of {figures weight} {
    global floor_min_db at16_min_db droop_max_db ratio_min
    lassign $figures floor at16 droop ratio
    set margin  [expr {min($floor - $floor_min_db, $at16 - $at16_min_db)}]
    set penalty [expr {$weight * (max(0.0, $droop - $droop_max_db) + 100.0 * max(0.0, $ratio_min - $ratio))}]
    return [expr {$penalty - $margin}]
}

proc stop_all {half} {
    global corners
    set result {}
    foreach {name corner} $corners {
        dict with corner {}
        dict set result $name [stopband [levels_of $half $unit_ohm $fixed_ohm]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Raised-cosine windows on the tt levels start the search. Steepest descent
# moves codes while the half table stays smooth, which keeps the stopband
# insensitive to level errors. Each trial updates the stopband by the columns
# that changed. The search is deterministic.
proc start_table {power} {
    global full_code typical
    dict with typical {}
    set peak [conductance $full_code $unit_ohm $fixed_ohm]
    set half {}
    for {set k 1} {$k <= 32} {incr k} {
        set target [expr {pow(0.5 - 0.5 * cos(2.0 * 3.141592653589793 * $k / 64.0), $power) * $peak}]
        set best 0
        set best_error $target
        for {set code 1} {$code <= $full_code} {incr code} {
            set error [expr {abs([conductance $code $unit_ohm $fixed_ohm] - $target)}]
            if {$error < $best_error} { set best $code; set best_error $error }
        }
        lappend half $best
    }
    return $half
}

# A smooth table rises monotonically to the centre and steps by at most
# max_slope of the peak conductance (tt levels) from one step to the next.
set max_slope 0.1

proc smooth_at {half k} {
    global full_code max_slope typical
    dict with typical {}
    set limit [expr {$max_slope * [conductance $full_code $unit_ohm $fixed_ohm]}]
    set level [conductance [lindex $half $k] $unit_ohm $fixed_ohm]
    foreach neighbour [list [expr {$k - 1}] [expr {$k + 1}]] {
        if {$neighbour < 0 || $neighbour > 31} { continue }
        set other [conductance [lindex $half $neighbour] $unit_ohm $fixed_ohm]
        if {($neighbour < $k) != ($other <= $level)} { return 0 }
        if {abs($level - $other) > $limit} { return 0 }
    }
    return 1
}

# Moves of one code, then of two neighbouring codes together once no single
# move helps.
proc descend {half weight} {
    global corners column full_code
    set stop    [stop_all $half]
    set current [cost_of [figures_of $half $stop] $weight]
    set singles {{1 0} {-1 0} {2 0} {-2 0}}
    set pairs   {{1 -1} {-1 1} {1 1} {-1 -1}}
    set moves   $singles
    while 1 {
        set best_cost  $current
        set best_half  {}
        set best_stop  {}
        for {set k 0} {$k < 31} {incr k} {
            foreach move $moves {
                lassign $move first second
                set trial $half
                set changed {}
                foreach position [list $k [expr {$k + 1}]] step [list $first $second] {
                    if {$step == 0} { continue }
                    lset trial $position [expr {[lindex $half $position] + $step}]
                    lappend changed $position
                }
                set legal 1
                foreach position $changed {
                    set code [lindex $trial $position]
                    if {$code < 0 || $code > $full_code || ![smooth_at $trial $position]} { set legal 0 }
                }
                if {!$legal} { continue }
                set trial_stop {}
                foreach {name corner} $corners {
                    dict with corner {}
                    set stop_corner [dict get $stop $name]
                    foreach position $changed {
                        set delta [expr {[conductance [lindex $trial $position] $unit_ohm $fixed_ohm] \
                                         - [conductance [lindex $half $position] $unit_ohm $fixed_ohm]}]
                        set stop_corner [lmap a $stop_corner b $column($position) { expr {$a + $delta * $b} }]
                    }
                    dict set trial_stop $name $stop_corner
                }
                set value [cost_of [figures_of $trial $trial_stop] $weight]
                if {$value < $best_cost - 1e-9} {
                    set best_cost $value
                    set best_half $trial
                    set best_stop $trial_stop
                }
            }
        }
        if {$best_half eq {}} {
            if {$moves eq $pairs} { return $half }
            set moves $pairs
            continue
        }
        set half    $best_half
        set stop    $best_stop
        set current $best_cost
        set moves   $singles
    }
}

# Raised-cosine powers near a Hann window serve as starts. For each, the
# penalty weight grows in stages, so that the search first finds a deep
# stopband and then walks it back inside the droop and match limits. The
# start with the lowest final cost is kept.
set best_cost 1e9
foreach power {0.8 0.9 1.0} {
    set trial [start_table $power]
    foreach weight {30 300 3000 30000} {
        set trial [descend $trial $weight]
    }
    set value [cost_of [figures_of $trial [stop_all $trial]] 30000]
    puts stderr [format "start %.1f: cost %.2f" $power $value]
    if {$value < $best_cost} { set best_cost $value; set half $trial }
}
lassign [figures_of $half [stop_all $half]] floor at16 droop ratio

# ------------------------------------------------------------------------------
# Full tables
# ------------------------------------------------------------------------------

proc full_table {half} {
    set table [list 0 {*}$half]
    for {set k 30} {$k >= 0} {incr k -1} {
        lappend table [lindex $half $k]
    }
    return $table
}

# Gm follows the total series conductance from the antenna node to the
# virtual ground, so the noise-cancelling current keeps the main window shape.
set r_table [full_table $half]
set g_table {}
dict with typical {}
set g_full [expr {1.0 / ($fixed_ohm + $unit_ohm / $full_code)}]
foreach code $r_table {
    if {$code == 0} { lappend g_table 0; continue }
    set g [expr {1.0 / ($fixed_ohm + $unit_ohm / double($code))}]
    lappend g_table [expr {max(1, int(round($full_code * $g / $g_full)))}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set out [lindex $argv 0]
if {$out eq ""} { set out rtl/window_table.svh }
set file [open $out w]
puts $file "// =============================================================================="
puts $file "// window_table.svh  FA window codes, generated by tools/window_table.tcl"
puts $file "// =============================================================================="
puts $file ""
puts $file [format "// Levels model, worst of tt, slow and fast: stopband floor %.1f dB over 16 to" $floor]
puts $file [format "// 128 MHz, %.1f dB at 16 MHz, droop %.2f dB at 2 MHz, mean-to-peak" $at16 $droop]
puts $file [format "// conductance %.3f." $ratio]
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
puts [format "floor_db = %.2f" $floor]
puts [format "at16_db = %.2f" $at16]
puts [format "droop_db = %.3f" $droop]
puts [format "ratio = %.4f" $ratio]
puts "r_table = $r_table"
puts "g_table = $g_table"

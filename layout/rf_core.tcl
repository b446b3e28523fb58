# ==============================================================================
# rf_core.tcl  Magic layout of the R DAC pair and signal mixer
# ==============================================================================

# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rf_core.tcl
# Writes build/layout/rf_core_magic.gds, to which the build adds EXTBlock.
# All sizes are in um.

set out_dir build/layout
file mkdir $out_dir
cd $out_dir

load rf_core -force

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# Vias from metal lo up to metal hi over one area. Each metal is drawn 0.1 um
# wider than the area, metal6 0.5 um, to meet end and top-via enclosures.
proc stack {x1 y1 x2 y2 lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set grow [expr {$m == 6 ? 0.5 : 0.1}]
        paint_box metal$m [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                          [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        paint_box via$m $x1 $y1 $x2 $y2
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

proc place {def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [g $x] [g $y]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

proc make_device {gencell params} {
    box values -500 -500 -500 -500
    magic::gencell $gencell tmp_device {*}$params
    set def [instance list celldef tmp_device]
    select cell tmp_device
    delete
    return $def
}

set unit_width   2.75
set unit_length  3.85
set unit_def [make_device sg13g2::rppd "w $unit_width l $unit_length bar 0 guard 0"]

set bit_width    7.0
set mixer_width  10.0
set mixer_fingers 12
for {set k 0} {$k < 6} {incr k} {
    set bit_def($k) [make_device sg13g2::sg13_lv_nmos \
        "w $bit_width l 0.13 nf [expr {1 << $k}] botc 0"]
}
set mixer_def [make_device sg13g2::sg13_lv_nmos \
    "w $mixer_width l 0.13 nf $mixer_fingers botc 0"]

# The generator centres each switch on its bounding box, which without the
# bottom gate contacts sits 0.095 um above the channel's centre.
set device_dy -0.095

# Unit resistor head: metal2 bar centre and half height, from the device cell
set head_y    2.165
set head_half 0.185
set unit_half_height 2.355

# ------------------------------------------------------------------------------
# Common-centroid assignment
# ------------------------------------------------------------------------------

# 18 x 7 active units inside a ring of dummies. Each quad gives one side the
# units at (b, a) and (17 - b, 6 - a) and the other side their mirror images,
# so bits 3 to 5 of both sides are point-symmetric about the array centre.
# The centre row holds bits 0 to 3 in mirrored pairs, which leaves bits 0 and
# 1 half a column off centre.
set active_columns 18
set active_rows    7

set quad_bits(0) {5 5 5 5 5 5 5 5 5}
set quad_bits(1) {5 5 4 5 5 5 4 5 5}
set quad_bits(2) {4 3 4 4 3 4 4 3 4}

# Centre row: bit and whether P takes the left unit, for b = 0 to 8
set duo_bits {{3 1} {3 0} {2 1} {2 0} {2 0} {2 1} {1 0} {1 1} {0 1}}

proc assign {b a side bit} {
    global unit
    set unit($b,$a) [list $side $bit]
}

for {set a 0} {$a < 3} {incr a} {
    for {set b 0} {$b < 9} {incr b} {
        set bit [lindex $quad_bits($a) $b]
        set b2 [expr {17 - $b}]
        set a2 [expr {6 - $a}]
        if {$b % 2 == 0} {
            assign $b  $a  P $bit
            assign $b2 $a2 P $bit
            assign $b2 $a  N $bit
            assign $b  $a2 N $bit
        } else {
            assign $b2 $a  P $bit
            assign $b  $a2 P $bit
            assign $b  $a  N $bit
            assign $b2 $a2 N $bit
        }
    }
}
for {set b 0} {$b < 9} {incr b} {
    lassign [lindex $duo_bits $b] bit p_left
    set b2 [expr {17 - $b}]
    if {$p_left} {
        assign $b  3 P $bit
        assign $b2 3 N $bit
    } else {
        assign $b2 3 P $bit
        assign $b  3 N $bit
    }
}

# ------------------------------------------------------------------------------
# Array rows and channels
# ------------------------------------------------------------------------------

set column_pitch 3.5
set array_columns [expr {$active_columns + 2}]
set array_rows    [expr {$active_rows + 2}]
set array_centre  [expr {($array_columns - 1) * $column_pitch / 2.0}]

set rin_track  1.4
set bit_track  0.8
set wide_track 1.2
set track_gap  0.5

# Bit tracks of each active row, P side first
for {set a 0} {$a < $active_rows} {incr a} {
    set nets {}
    for {set b 0} {$b < $active_columns} {incr b} {
        lassign $unit($b,$a) side bit
        lappend nets D$side$bit
    }
    set row_nets($a) [lsort -unique $nets]
}

# Rows from the bottom: channel below row r holds the RIN tracks of row r - 1
# and then the bit tracks of row r.
set y 0.0
for {set r 0} {$r < $array_rows} {incr r} {
    set a [expr {$r - 1}]
    set channel_bottom $y
    set y [expr {$y + $track_gap}]
    if {$r >= 2} {
        foreach net {RIN_P RIN_N} {
            set track($a,$net,lower) [list $y [expr {$y + $rin_track}]]
            set y [expr {$y + $rin_track + $track_gap}]
        }
    }
    if {$r >= 1 && $r <= $active_rows} {
        foreach net $row_nets($a) {
            set height [expr {[string index $net 2] >= 4 ? $wide_track : $bit_track}]
            set track($a,$net) [list $y [expr {$y + $height}]]
            set y [expr {$y + $height + $track_gap}]
        }
    }
    if {$y - $channel_bottom < 0.8} { set y [expr {$channel_bottom + 0.8}] }
    set row_y($r) [expr {$y + $unit_half_height}]
    set y [expr {$y + 2 * $unit_half_height}]
}
set array_top [expr {$y + 0.8}]
set array_bottom 0.0

# RIN tracks of row a, above it
for {set a 0} {$a < $active_rows} {incr a} {
    foreach net {RIN_P RIN_N} {
        set track($a,$net) $track([expr {$a + 1}],$net,lower)
    }
}

proc column_x {c} {
    global column_pitch
    return [expr {$c * $column_pitch}]
}

# ------------------------------------------------------------------------------
# Unit resistors and dummies
# ------------------------------------------------------------------------------

set stub_half 0.8
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_columns} {incr c} {
        set x [column_x $c]
        set yc $row_y($r)
        place $unit_def $x $yc
        set a [expr {$r - 1}]
        set b [expr {$c - 1}]
        if {$a < 0 || $a >= $active_rows || $b < 0 || $b >= $active_columns} {
            # Dummy: both heads joined on metal1 over the body
            paint_box metal1 [expr {$x - 0.3}] [expr {$yc - 2.2}] \
                             [expr {$x + 0.3}] [expr {$yc + 2.2}]
            continue
        }
        lassign $unit($b,$a) side bit

        # Bottom head to the bit track below
        lassign $track($a,D$side$bit) t1 t2
        paint_box metal2 [expr {$x - $stub_half}] [expr {$t1 - 0.1}] \
                         [expr {$x + $stub_half}] [expr {$yc - $head_y + $head_half}]
        stack [expr {$x - $stub_half}] $t1 [expr {$x + $stub_half}] $t2 2 3

        # Top head to the RIN track above
        lassign $track($a,RIN_$side) t1 t2
        paint_box metal2 [expr {$x - $stub_half}] [expr {$yc + $head_y - $head_half}] \
                         [expr {$x + $stub_half}] [expr {$t2 + 0.1}]
        stack [expr {$x - $stub_half}] $t1 [expr {$x + $stub_half}] $t2 2 3
    }
}

# Dummies joined in one ring and tied to the substrate
set last_column [expr {$array_columns - 1}]
set last_row    [expr {$array_rows - 1}]
foreach r [list 0 $last_row] {
    paint_box metal1 [expr {[column_x 0] - 0.3}] [expr {$row_y($r) - 0.3}] \
                     [expr {[column_x $last_column] + 0.3}] [expr {$row_y($r) + 0.3}]
}
foreach c [list 0 $last_column] {
    paint_box metal1 [expr {[column_x $c] - 0.3}] $row_y(0) \
                     [expr {[column_x $c] + 0.3}] $row_y($last_row)
}
set tie_x [column_x 0]
paint_box ptap   [expr {$tie_x - 1.0}] -1.6 [expr {$tie_x + 1.0}] -1.0
paint_box metal1 [expr {$tie_x - 1.0}] -1.6 [expr {$tie_x + 1.0}] -1.0
paint_box ptapc  [expr {$tie_x - 0.8}] -1.4 [expr {$tie_x + 0.8}] -1.2
paint_box metal1 [expr {$tie_x - 0.3}] -1.6 [expr {$tie_x + 0.3}] $row_y(0)

# ------------------------------------------------------------------------------
# Side geometry, P to the left and N mirrored to the right
# ------------------------------------------------------------------------------

proc mirror {side x} {
    global array_centre
    if {$side eq "P"} { return $x }
    return [expr {2 * $array_centre - $x}]
}

proc mbox {side layer x1 y1 x2 y2} {
    set a [mirror $side $x1]
    set b [mirror $side $x2]
    if {$a > $b} { lassign [list $a $b] b a }
    paint_box $layer $a $y1 $b $y2
}

proc mstack {side x1 y1 x2 y2 lo hi} {
    set a [mirror $side $x1]
    set b [mirror $side $x2]
    if {$a > $b} { lassign [list $a $b] b a }
    stack $a $y1 $b $y2 $lo $hi
}

# Bit trunks on metal4 and metal5, widest for the largest bit, which lies
# next to the switches
set trunk_width(5) 6.0
set trunk_width(4) 3.0
set trunk_width(3) 1.6
set trunk_width(2) 1.0
set trunk_width(1) 1.0
set trunk_width(0) 1.0
set x [expr {[column_x 0] - 1.0 - 1.0}]
foreach k {0 1 2 3 4 5} {
    set trunk_right($k) $x
    set trunk_left($k)  [expr {$x - $trunk_width($k)}]
    set x [expr {$trunk_left($k) - 0.8}]
}
set switch_right [expr {$x - 0.7}]

# ------------------------------------------------------------------------------
# Bit tracks to the trunks
# ------------------------------------------------------------------------------

set track_left  [expr {[column_x 0] - 1.0}]
foreach side {P N} {
    for {set k 0} {$k < 6} {incr k} {
        set low($side,$k)  1e9
        set high($side,$k) -1e9
    }
}
for {set a 0} {$a < $active_rows} {incr a} {
    set first [column_x 1]
    set last  [column_x $active_columns]
    foreach net {RIN_P RIN_N} {
        lassign $track($a,$net) t1 t2
        paint_box metal3 [expr {[column_x 0] - 0.4}] [expr {$t1 - 0.1}] \
                         [expr {[column_x [expr {$array_columns - 1}]] + 0.4}] [expr {$t2 + 0.1}]
    }
    foreach net $row_nets($a) {
        set side [string index $net 1]
        set k    [string index $net 2]
        lassign $track($a,$net) t1 t2
        mbox $side metal3 $trunk_left($k) [expr {$t1 - 0.1}] \
            [expr {$side eq "P" ? $last + 0.4 : 2 * $array_centre - $first + 0.4}] [expr {$t2 + 0.1}]
        mstack $side [expr {$trunk_left($k) + 0.1}] $t1 [expr {$trunk_right($k) - 0.1}] $t2 3 5
        if {$t1 < $low($side,$k)}  { set low($side,$k)  $t1 }
        if {$t2 > $high($side,$k)} { set high($side,$k) $t2 }
    }
}

# ------------------------------------------------------------------------------
# Bit switches beside the array, drains up and sources down
# ------------------------------------------------------------------------------

set finger_pitch 0.51
proc strip_x {nf j} {
    global finger_pitch
    return [expr {($j - $nf / 2.0) * $finger_pitch}]
}

# One multi-finger switch: drain strips to a metal3 bus in the upper half,
# source strips to one in the lower half, gates joined on metal1 at the top.
proc draw_switch {side def nf w xc yc} {
    global drain_bus source_bus gate_strap device_dy
    place_mirrored $side $def $xc [expr {$yc - $device_dy}]
    set half [expr {$w / 2.0}]
    set s_top [expr {$half - 0.18}]
    set x_first [expr {[strip_x $nf 0] - 0.1}]
    set x_last  [expr {[strip_x $nf $nf] + 0.1}]
    mbox $side metal3 [expr {$xc + $x_first}] [expr {$yc + 0.25}] \
                      [expr {$xc + $x_last}]  [expr {$yc + $s_top}]
    mbox $side metal3 [expr {$xc + $x_first}] [expr {$yc - $s_top}] \
                      [expr {$xc + $x_last}]  [expr {$yc - 0.25}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$xc + [strip_x $nf $j]}]
        if {$j % 2 == 0} {
            mbox $side via2 [expr {$xs - 0.1}] [expr {$yc + 0.35}] \
                            [expr {$xs + 0.1}] [expr {$yc + $s_top - 0.1}]
        } else {
            mbox $side via2 [expr {$xs - 0.1}] [expr {$yc - $s_top + 0.1}] \
                            [expr {$xs + 0.1}] [expr {$yc - 0.35}]
        }
    }
    set g1 [expr {$yc + $half + 0.115}]
    set g2 [expr {$yc + $half + 0.325}]
    mbox $side metal1 [expr {$xc + [strip_x $nf 0] + 0.04}] $g1 \
                      [expr {$xc + [strip_x $nf $nf] - 0.04}] $g2
    mbox $side metal2 [expr {$xc + [strip_x $nf 0] - 0.1}] [expr {$g1 - 0.04}] \
                      [expr {$xc + [strip_x $nf $nf] + 0.1}] [expr {$g2 + 0.04}]

    # Substrate tie below the switch, within the latch-up distance
    set t2 [expr {$yc - $half - 0.5}]
    set t1 [expr {$t2 - 0.6}]
    mbox $side ptap   [expr {$xc + [strip_x $nf 0] - 0.2}] $t1 \
                      [expr {$xc + [strip_x $nf $nf] + 0.2}] $t2
    mbox $side metal1 [expr {$xc + [strip_x $nf 0] - 0.2}] $t1 \
                      [expr {$xc + [strip_x $nf $nf] + 0.2}] $t2
    mbox $side ptapc  [expr {$xc + [strip_x $nf 0] - 0.1}] [expr {$t1 + 0.2}] \
                      [expr {$xc + [strip_x $nf $nf] + 0.1}] [expr {$t2 - 0.2}]
    set drain_bus  [list [expr {$yc + 0.25}] [expr {$yc + $s_top}]]
    set source_bus [list [expr {$yc - $s_top}] [expr {$yc - 0.25}]]
    set gate_strap [list $g1 $g2]
}

proc place_mirrored {side def x y} {
    place $def [mirror $side $x] $y
}

# Each drain bus lies level with a row of units, where no bit track runs, so
# that its stack onto the bit trunk meets no track of another bit.
set switch_row(0) 1
set switch_row(1) 2
set switch_row(3) 3
set switch_row(5) 4
set switch_row(4) 5
set switch_row(2) 6
foreach k {5 4 3 2 1 0} {
    set nf [expr {1 << $k}]
    set half_width [expr {[strip_x $nf $nf] + 0.3}]
    set switch_x($k) [expr {$switch_right - $half_width}]
    set switch_y($k) [expr {$row_y($switch_row($k)) - ($bit_width / 2.0 - 0.18 + 0.25) / 2.0}]
}
set switch_left [expr {$switch_x(5) - [strip_x 32 32] - 0.3}]

# Gate trunks on metal4, left of the switches
set gate_width 0.6
set x [expr {$switch_left - 1.5}]
foreach k {0 1 2 3 4 5} {
    set gate_right($k) $x
    set gate_left($k)  [expr {$x - $gate_width}]
    set x [expr {$gate_left($k) - 0.6}]
}

# Mixer input trunk on TopMetal1 and TopMetal2, over the switches and beyond
set mp_right [expr {$switch_right + 0.3}]
set mp_left  [expr {$gate_left(5) - 3.0}]

foreach side {P N} {
    foreach k {5 4 3 2 1 0} {
        set nf [expr {1 << $k}]
        set xc $switch_x($k)
        set yc $switch_y($k)
        draw_switch $side $bit_def($k) $nf $bit_width $xc $yc
        set x_last [expr {$xc + [strip_x $nf $nf] + 0.1}]
        set x_first [expr {$xc + [strip_x $nf 0] - 0.1}]

        # Drain bus to the bit trunk, level with a row that holds no track
        lassign $drain_bus d1 d2
        mbox $side metal3 $x_last $d1 [expr {$trunk_right($k) - 0.1}] $d2
        mstack $side [expr {$trunk_left($k) + 0.1}] $d1 [expr {$trunk_right($k) - 0.1}] $d2 3 5
        if {$d1 < $low($side,$k)}  { set low($side,$k)  $d1 }
        if {$d2 > $high($side,$k)} { set high($side,$k) $d2 }

        # Source bus straight up to the mixer input trunk above the switch
        lassign $source_bus s1 s2
        set stack_left [expr {min($x_first + 0.2, $x_last - 3.0)}]
        mbox $side metal3 [expr {$stack_left - 0.1}] $s1 $x_first $s2
        mstack $side $stack_left $s1 [expr {$x_last - 0.2}] $s2 3 6

        # Gate strap to the gate trunk
        lassign $gate_strap g1 g2
        mbox $side metal1 [expr {$gate_left($k) - 0.1}] $g1 [expr {$x_first + 0.14}] $g2
        mbox $side metal1 [expr {$gate_left($k) - 0.1}] $g1 [expr {$x_first - 0.5}] [expr {$g1 + 0.9}]
        mstack $side $gate_left($k) [expr {$g1 + 0.35}] $gate_right($k) [expr {$g1 + 0.85}] 1 4
        set gate_top($k) [expr {$g1 + 0.95}]
    }
    # Bit trunks
    foreach k {5 4 3 2 1 0} {
        foreach m {metal4 metal5} {
            mbox $side $m $trunk_left($k) [expr {$low($side,$k) - 0.1}] \
                          $trunk_right($k) [expr {$high($side,$k) + 0.1}]
        }
    }
}

# ------------------------------------------------------------------------------
# Code lines below the array, metal5 across both sides
# ------------------------------------------------------------------------------

set code_pitch 1.6
set y [expr {$array_bottom - 1.5}]
foreach k {0 1 2 3 4 5} {
    set code_y($k) [list [expr {$y - 0.8}] $y]
    set y [expr {$y - $code_pitch}]
}
set code_bottom [expr {$y - 1.0}]
foreach k {0 1 2 3 4 5} {
    lassign $code_y($k) c1 c2
    foreach side {P N} {
        mbox $side metal4 $gate_left($k) [expr {$c1 - 0.1}] $gate_right($k) $gate_top($k)
        mstack $side [expr {$gate_left($k) + 0.05}] $c1 [expr {$gate_right($k) - 0.05}] $c2 4 5
    }
    paint_box metal5 [expr {$gate_left($k) + 0.05}] $c1 \
        [expr {2 * $array_centre - $gate_left($k) - 0.05}] $c2
    label_port RB$k metal5 [expr {$array_centre - 0.3}] $c1 [expr {$array_centre + 0.3}] $c2
}

# ------------------------------------------------------------------------------
# Signal mixer: one row per virtual ground, P switch left, N switch mirrored
# ------------------------------------------------------------------------------

# Rows from the top, nearest the R DAC first. Each row pairs the P and N
# switches of one virtual ground. The input trunk adds resistance row by row,
# so the two rows of each differential output sit at ranks that add to 9:
# I and Q of both banks then see the same mean path, which keeps the I/Q and
# bank gains equal. The row of VG_IN_A, whose P switch the DC bench
# measures, is farthest from the R DAC.
set mixer_rows {
    {VG_IP_A LOA0 LOA2} {VG_QP_A LOA1 LOA3} {VG_IP_B LOB0 LOB2} {VG_QP_B LOB1 LOB3}
    {VG_QN_B LOB3 LOB1} {VG_IN_B LOB2 LOB0} {VG_QN_A LOA3 LOA1} {VG_IN_A LOA2 LOA0}
}
set lo_nets {LOA0 LOA1 LOA2 LOA3 LOB0 LOB1 LOB2 LOB3}

# Metal4 LO trunks in the centre, 1 um pitch
set lo_pitch 1.2
set lo_width 0.6
set i 0
foreach net $lo_nets {
    set lo_left($net)  [expr {$array_centre - 4 * $lo_pitch + $i * $lo_pitch + 0.3}]
    set lo_right($net) [expr {$lo_left($net) + $lo_width}]
    incr i
}
set centre_half [expr {4 * $lo_pitch + 1.5}]

set mixer_half_width [expr {[strip_x $mixer_fingers $mixer_fingers] + 0.3}]
set mixer_x [expr {$array_centre - $centre_half - 2.5 - $mixer_half_width}]
set mixer_first [expr {$mixer_x + [strip_x $mixer_fingers 0] - 0.1}]
set mixer_last  [expr {$mixer_x + [strip_x $mixer_fingers $mixer_fingers] + 0.1}]
set mixer_mp_right [expr {$mixer_last + 0.3}]
set mixer_mp_left  [expr {$mixer_first - 8.0}]

set row_pitch [expr {$mixer_width + 5.0}]
set y [expr {$code_bottom - 2.0 - 3.0}]
set lo_top    [expr {$y + 3.5}]
foreach row $mixer_rows {
    lassign $row vg p_lo n_lo
    set yc [expr {$y - 0.5 - $mixer_width / 2.0}]
    foreach side {P N} lo [list $p_lo $n_lo] level {0 1} {
        draw_switch $side $mixer_def $mixer_fingers $mixer_width $mixer_x $yc

        # Drain bus straight up to the mixer input trunk above the switch
        lassign $drain_bus d1 d2
        mstack $side [expr {$mixer_first + 0.2}] $d1 [expr {$mixer_last - 0.2}] $d2 3 6

        # Source bus to the virtual ground in the centre, metal3 and metal5
        lassign $source_bus s1 s2
        mbox $side metal3 $mixer_last $s1 $array_centre $s2
        mstack $side [expr {$mixer_first + 0.2}] $s1 [expr {$mixer_last - 0.2}] $s2 3 5
        mbox $side metal5 [expr {$mixer_last - 0.2}] [expr {$yc - 6.5}] $array_centre [expr {$s2 + 0.1}]

        # Gate: metal1 strap, metal2 riser, metal3 line to the LO trunk
        lassign $gate_strap g1 g2
        set riser [expr {$mixer_last + 0.6}]
        set line_y1 [expr {$g1 + 1.2 + $level * 1.2}]
        set line_y2 [expr {$line_y1 + 0.6}]
        mbox $side metal1 [expr {$mixer_last - 0.14}] $g1 [expr {$riser + 0.5}] $g2
        mbox $side metal1 [expr {$riser - 0.1}] $g1 [expr {$riser + 0.5}] [expr {$g1 + 0.6}]
        mstack $side $riser [expr {$g1 + 0.05}] [expr {$riser + 0.4}] [expr {$g1 + 0.45}] 1 2
        mbox $side metal2 $riser [expr {$g1 + 0.05}] [expr {$riser + 0.4}] $line_y2
        mstack $side $riser $line_y1 [expr {$riser + 0.4}] $line_y2 2 3
        set lx1 [expr {$side eq "P" ? $riser : $lo_left($lo)}]
        set lx2 [expr {$side eq "P" ? $lo_right($lo) : [mirror N $riser]}]
        paint_box metal3 $lx1 $line_y1 $lx2 $line_y2
        stack [expr {$lo_left($lo) + 0.05}] $line_y1 [expr {$lo_right($lo) - 0.05}] $line_y2 3 4
    }
    label_port $vg metal5 [expr {$array_centre - 0.5}] $s1 [expr {$array_centre + 0.5}] $s2
    set y [expr {$y - $row_pitch}]
}
set mixer_bottom $y
foreach net $lo_nets {
    paint_box metal4 $lo_left($net) [expr {$mixer_bottom - 1.0}] $lo_right($net) $lo_top
    label_port $net metal4 $lo_left($net) [expr {$mixer_bottom - 1.0}] \
        $lo_right($net) [expr {$mixer_bottom - 0.4}]
}

# ------------------------------------------------------------------------------
# Mixer input trunks on TopMetal1 and TopMetal2
# ------------------------------------------------------------------------------

proc top_trunk {side x1 y1 x2 y2} {
    mbox $side metal6 $x1 $y1 $x2 $y2
    mbox $side metal7 $x1 $y1 $x2 $y2
    mbox $side via6 [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
}

foreach side {P N} {
    # Over the bit switches
    set top [expr {$switch_y(2) + 1.0}]
    top_trunk $side $mp_left [expr {$code_bottom - 2.0}] $mp_right $top
    # Across to the mixer column
    top_trunk $side $mp_left [expr {$code_bottom - 2.0}] $mixer_mp_right [expr {$code_bottom + 8.0}]
    # Down the mixer column, over the switches
    top_trunk $side $mixer_mp_left [expr {$mixer_bottom + 2.0}] $mixer_mp_right [expr {$code_bottom + 8.0}]
}

# ------------------------------------------------------------------------------
# RIN plates on TopMetal1 over each half of the array
# ------------------------------------------------------------------------------

set strap_width 1.6
foreach side {P N} net {RIN_P RIN_N} {
    # Two plates per half, as TopMetal1 wider than 30 um needs slits
    set x1 [expr {[column_x 0] - 1.0}]
    set x2 [expr {$array_centre - 1.0}]
    set xm [expr {($x1 + $x2) / 2.0}]
    set gap1 [expr {$xm - 1.0}]
    set gap2 [expr {$xm + 1.0}]
    mbox $side metal6 $x1   [expr {$array_bottom + 1.0}] $gap1 [expr {$array_top - 1.0}]
    mbox $side metal6 $gap2 [expr {$array_bottom + 1.0}] $x2   [expr {$array_top - 1.0}]
    for {set c 0} {$c < $array_columns / 2} {incr c} {
        set xs [expr {[column_x $c] + $column_pitch / 2.0 - $strap_width / 2.0}]
        set xe [expr {$xs + $strap_width}]
        if {[mirror $side $xs] < 0 || $xe > $x2} { continue }
        set top 6
        if {$xe + 0.5 > $gap1 && $xs - 0.5 < $gap2} { set top 4 }
        set y1 1e9
        set y2 -1e9
        for {set a 0} {$a < $active_rows} {incr a} {
            lassign $track($a,$net) t1 t2
            mstack $side $xs $t1 $xe $t2 3 $top
            if {$t1 < $y1} { set y1 $t1 }
            if {$t2 > $y2} { set y2 $t2 }
        }
        mbox $side metal4 $xs $y1 $xe $y2
    }
    set xl [expr {[mirror $side [expr {($x1 + $gap1) / 2.0}]]}]
    set ym [expr {($array_bottom + $array_top) / 2.0}]
    label_port $net metal6 [expr {$xl - 1}] [expr {$ym - 1}] [expr {$xl + 1}] [expr {$ym + 1}]
}

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------

select top cell
lassign [box values] bx1 by1 bx2 by2
set rx1 [expr {$bx1 - 2.0}]
set ry1 [expr {$by1 - 2.0}]
set rx2 [expr {$bx2 + 2.0}]
set ry2 [expr {$by2 + 2.0}]
set ring 1.0
foreach {x1 y1 x2 y2} [list \
        $rx1 $ry1 $rx2 [expr {$ry1 + $ring}] \
        $rx1 [expr {$ry2 - $ring}] $rx2 $ry2 \
        $rx1 $ry1 [expr {$rx1 + $ring}] $ry2 \
        [expr {$rx2 - $ring}] $ry1 $rx2 $ry2] {
    paint_box ptap $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
    paint_box ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
label_port VSS metal1 $rx1 $ry1 [expr {$rx1 + $ring}] [expr {$ry1 + $ring}]

# ------------------------------------------------------------------------------
# Port order and output
# ------------------------------------------------------------------------------

set ports {RIN_P RIN_N RB0 RB1 RB2 RB3 RB4 RB5 LOA0 LOA1 LOA2 LOA3 LOB0 LOB1
           LOB2 LOB3 VG_IP_A VG_QP_A VG_IN_A VG_QN_A VG_IP_B VG_QP_B VG_IN_B
           VG_QN_B VSS}
set i 1
foreach p $ports {
    port $p index $i
    incr i
}

select top cell
puts "rf_core bounding box [box values]"
gds write rf_core_magic.gds
quit -noprompt

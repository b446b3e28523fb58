#!/usr/bin/env tclsh
# ==============================================================================
# gm_dac_schematic.tcl  writes the gm_dac schematic
# ==============================================================================

# Writes xschem/gm_dac.sch, which is generated and committed with this script.
# Usage: tclsh tools/gm_dac_schematic.tcl xschem/gm_dac.sch

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Bit 0 cell at trim 0, and the trim segments as shares of it
set cell_length     0.3
set unit_nmos       0.60
set unit_pmos       0.90
set segment_share   {0.40 0.96 2.30}

# Source switches are eight units wide per bit unit, the trim switches three times
# their segment.
set switch_share    8.0
set trim_share      3.0
set finger_max      5.0

set input_side      51.6
set coupling_side   57.7

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

set items {}
set labels 0
set column 0
set row 0

proc place {} {
    global column row
    set x [expr {$column * 400}]
    set y [expr {$row * 200}]
    incr column
    if {$column == 6} { set column 0; incr row }
    return [list $x $y]
}

proc new_row {} {
    global column row
    if {$column != 0} { set column 0; incr row }
}

proc label {x y net} {
    global items labels
    incr labels
    lappend items "C {lab_pin.sym} $x $y 0 0 {name=l$labels sig_type=std_logic lab=$net}"
}

proc fingers {width} {
    global finger_max
    return [expr {max(1, int(ceil($width / $finger_max - 1e-9)))}]
}

proc width {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

# Top pin is the drain of an nmos and the source of a pmos.
proc mos {type name drain gate source body width length note} {
    global items
    lassign [place] x y
    set width [width $width]
    set ng [fingers $width]
    lappend items "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name\nl=${length}u\nw=${width}u\nng=$ng\nm=1\nmodel=sg13_lv_$type\nspiceprefix=X\n}"
    if {$type eq "nmos"} {
        label [expr {$x + 20}] [expr {$y - 30}] $drain
        label [expr {$x + 20}] [expr {$y + 30}] $source
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $source
        label [expr {$x + 20}] [expr {$y + 30}] $drain
    }
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 20}] $y $body
    lappend items "T {$note} [expr {$x + 90}] [expr {$y - 40}] 0 0 0.2 0.2 {}"
}

proc cap {name plus minus side note} {
    global items
    lassign [place] x y
    lappend items "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name\nmodel=cap_cmim\nw=${side}u\nl=${side}u\nm=1\nspiceprefix=X}"
    label $x [expr {$y - 30}] $plus
    label $x [expr {$y + 30}] $minus
    lappend items "T {$note} [expr {$x + 90}] [expr {$y - 40}] 0 0 0.2 0.2 {}"
}

proc note {text} {
    global items row
    new_row
    lappend items "T {$text} 0 [expr {$row * 200 - 60}] 0 0 0.25 0.25 {}"
    incr row
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set ports {
    VX iopin OUT iopin B0 ipin B1 ipin B2 ipin B3 ipin B4 ipin B5 ipin
    BB0 ipin BB1 ipin BB2 ipin BB3 ipin BB4 ipin BB5 ipin T0 ipin T1 ipin T2 ipin
    RST ipin EN ipin VDD iopin VSS iopin
}
set number 0
foreach {port kind} $ports {
    incr number
    lappend items "C {$kind.sym} -700 [expr {-400 + 30 * ($number - 1)}] 0 0 {name=p$number lab=$port}"
}

# ------------------------------------------------------------------------------
# Signal path and gate reset
# ------------------------------------------------------------------------------

note "Each cell is an inverter whose gates sit on G. In step 0 RST closes the gate switches, which tie G to the common drain D, and the reset source switches, which turn every cell of the chosen trim on, so G settles at the cells' own trip point with no bias branch. The 0.3 um channel keeps overdrive at ss, 1.08 V and -20 C, where the threshold is lower than at minimum length. OUT is held at VSS during reset, which gives it a DC state while the NC LO is off and leaves Cc charged to the trip point, and in power-down, so that the operating point at EN low finds it too."
cap CIN VX G $input_side "input capacitor, 4 pF"
cap CC  D  OUT $coupling_side "coupling capacitor, 5 pF, 79 ohm at 403.5 MHz"
mos nmos MRN  D   RSTE  G   VSS 48 0.5 "gate reset switch, 0.5 um channel for overdrive at the trip point at slow"
mos pmos MRP  D   RSTEB G   VDD 48 0.5 "gate reset switch, pmos half"
mos nmos MRND G   RSTEB G   VSS 24 0.5 "half-size dummy, takes back the gate switch's channel charge"
mos nmos MOUT OUT RSTE  VSS VSS 24 0.13 "OUT clamp during reset"
mos nmos MOUTE OUT ENB  VSS VSS 2  0.13 "OUT clamp in power-down, when the reset drivers have no supply"
mos pmos MPGE G   EN   VDD VDD 0.5 0.13 "gate pull-up in power-down"

# ------------------------------------------------------------------------------
# Control
# ------------------------------------------------------------------------------

note "The RSTE driver runs from VDDL, whose 10 pF capacitor supplies the reset edges. The RSTEB driver runs from VDD, so that RSTEB holds the pmos reset switches and MRP off in power-down, and its pull-down has a footer on EN. The 8 um header of VDDL with its 1 um pull-down and the small input inverters are the only single-off paths in power-down."
mos pmos MPIR  RSTB RST  VDD VDD 6   0.13 "RST input inverter"
mos nmos MNIR  RSTB RST  VSS VSS 3   0.13 "RST input inverter"
mos pmos MPIE  ENB  EN   VDD VDD 1   0.13 "EN input inverter"
mos nmos MNIE  ENB  EN   VSS VSS 0.5 0.13 "EN input inverter"
foreach k {0 1 2} {
    mos pmos MPIT$k T${k}B T$k VDD VDD 1   0.13 "T$k input inverter"
    mos nmos MNIT$k T${k}B T$k VSS VSS 0.5 0.13 "T$k input inverter"
}
new_row
mos pmos MPHL  VDDL  ENB  VDD  VDD 8  0.13 "logic supply header, 8 um"
mos nmos MNPL  VDDL  ENB  VSS  VSS 1  0.13 "logic supply pull-down in power-down"
cap CVDDL VDDL VSS 82 "logic supply reservoir, 10 pF"
mos pmos MPRE  RSTE  RSTB VDDL VDD 48 0.13 "reset driver"
mos nmos MNRE  RSTE  RSTB VSS  VSS 16 0.13 "reset driver"
mos pmos MPREB RSTEB RSTE VDD  VDD 32 0.13 "reset driver, from VDD"
mos nmos MNREB RSTEB RSTE RSTF VSS 32 0.13 "reset driver"
mos nmos MNREF RSTF  EN   VSS  VSS 64 0.13 "reset driver footer, off in power-down"
mos nmos MNREP RSTE  ENB  VSS  VSS 0.5 0.13 "RSTE pull-down in power-down"

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

note "Bit k holds 2^k units. Each unit is a base inverter and three trim segments of 0.40, 0.96 and 2.30 of the base, so the trim gives 1.00, 1.40, 1.96, 2.36, 3.30, 3.70, 4.26 and 4.66 times the base width, steps of at most 1.4. A segment's sources reach the bit's source nodes through its own trim switches."
note "In power-down G is held at VDD and each bit's and each trim segment's pmos source node at VDD, so the pmos cells are off and the nmos cells tie D to the nmos source nodes. A segment source behind an off trim switch otherwise sits between two leakage currents, and the operating point at tt did not converge. Every path from VDD then crosses two off devices, a pmos cell or MRN above an nmos source switch, and D floats about 90 mV above VSS at fast, which holds MRN further off."
for {set k 0} {$k < 6} {incr k} {
    new_row
    set units [expr {1 << $k}]
    mos nmos MN$k  D G SN$k VSS [expr {$units * $unit_nmos}] $cell_length "bit $k cell nmos, $units units"
    mos pmos MP$k  D G SP$k VDD [expr {$units * $unit_pmos}] $cell_length "bit $k cell pmos, 1.5 times the nmos"
    set j 0
    foreach share $segment_share {
        set wn [expr {$units * $unit_nmos * $share}]
        set wp [expr {$units * $unit_pmos * $share}]
        mos nmos MN${k}S$j  D       G      SN${k}S$j VSS $wn $cell_length "bit $k trim segment $j nmos"
        mos pmos MP${k}S$j  D       G      SP${k}S$j VDD $wp $cell_length "bit $k trim segment $j pmos"
        mos nmos MNT${k}S$j SN${k}S$j T$j  SN$k VSS [expr {$trim_share * $wn}] 0.13 "bit $k trim switch $j"
        mos pmos MPT${k}S$j SP${k}S$j T${j}B SP$k VDD [expr {$trim_share * $wp}] 0.13 "bit $k trim switch $j"
        mos pmos MPE${k}S$j SP${k}S$j EN VDD VDD 0.5 0.13 "bit $k trim segment $j source hold in power-down"
        incr j
    }
    mos nmos MNB$k SN$k B$k  VSS VSS [expr {$units * $unit_nmos * $switch_share}] 0.13 "bit $k source switch"
    mos nmos MNR$k SN$k RSTE VSS VSS [expr {$units * $unit_nmos * $switch_share}] 0.13 "bit $k reset source switch, equal to the bit switch"
    mos pmos MPB$k SP$k BB$k VDD VDD [expr {$units * $unit_pmos * $switch_share}] 0.13 "bit $k source switch"
    mos pmos MPR$k SP$k RSTEB VDD VDD [expr {$units * $unit_pmos * $switch_share}] 0.13 "bit $k reset source switch, equal to the bit switch"
    mos pmos MPE$k SP$k EN    VDD VDD 0.5 0.13 "bit $k source hold in power-down"
}

# ------------------------------------------------------------------------------
# Estimated wiring
# ------------------------------------------------------------------------------

new_row
cap CWVX  VX  VSS 2.5 "estimated wire, antenna line, 10 fF"
cap CWOUT OUT VSS 3.5 "estimated wire, line to the NC mixer, 19 fF"
for {set k 0} {$k < 6} {incr k} {
    cap CWB$k  B$k  VSS 2.5 "estimated wire, code line, 10 fF"
    cap CWBB$k BB$k VSS 2.5 "estimated wire, code line, 10 fF"
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if {[llength $argv] != 1} { error "usage: tclsh tools/gm_dac_schematic.tcl OUTPUT.sch" }
set file [open [lindex $argv 0] w]
puts $file "v {xschem version=3.4.8RC file_version=1.3}"
puts $file "G {}\nK {}\nV {}\nS {}\nE {}"
puts $file "T {============================================================
gm_dac  switched inverter transconductor of the noise-cancelling path
============================================================} -400 -600 0 0 0.4 0.4 {}"
puts $file "T {Generated by tools/gm_dac_schematic.tcl.} -400 -480 0 0 0.25 0.25 {}"
puts $file [join $items \n]
close $file

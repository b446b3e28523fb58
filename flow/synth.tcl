# ==============================================================================
# synth.tcl  sequencer synthesis to sg13g2 cells and SPICE
# ==============================================================================

# Run from the project root with `yosys -c flow/synth.tcl`.

yosys -import

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set top        sequencer
set cells_top  sequencer_cells
set build      build/sequencer
set stdcell    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty    $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice  $stdcell/spice/sg13g2_stdcell.spice
set period_ps  3906

# Port order of the subcircuit, shared with sequencer_cosim
set ports {CLK RST_N EN
           RCODE0 RCODE1 RCODE2 RCODE3 RCODE4 RCODE5
           GCODE0 GCODE1 GCODE2 GCODE3 GCODE4 GCODE5
           LOEN_A LOEN_B NCEN_A NCEN_B AZ_A AZ_B GRST AEN SAMPLE BANK READY VDD VSS}

# The kit's filler, decap and antenna cells carry no logic, and the scan and
# enable-latch cells are not wanted in this block.
set unused {sg13g2_fill_* sg13g2_decap_* sg13g2_antennanp sg13g2_sighold
            sg13g2_sdf* sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_dl*}

file mkdir $build

# ------------------------------------------------------------------------------
# Read and map
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang -I rtl rtl/$top.sv --top $top
hierarchy -check -top $top
synth -top $top -flatten

set dont_use {}
foreach pattern $unused { lappend dont_use -dont_use $pattern }
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty -D $period_ps {*}$dont_use
opt_clean -purge

# Constants from tie cells, port-to-port wires through buffers
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
check -assert
tee -o $build/synth_stat.txt stat -liberty $liberty

# Bus ports for gate-level simulation and timing, bit ports for SPICE
write_verilog -noattr -noexpr -nohex -nodec $build/sequencer_synth.v
splitnets -ports
opt_clean -purge
check -assert
write_verilog -noattr -noexpr -nohex -nodec $build/sequencer_bits.v

# ------------------------------------------------------------------------------
# SPICE netlist
# ------------------------------------------------------------------------------

# Pin order of each kit cell, from its .subckt line
proc kit_pins {path} {
    set pins [dict create]
    set file [open $path r]
    while {[gets $file line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set pins $name [regexp -all -inline {\S+} $rest]
        }
    }
    close $file
    return $pins
}

# A bus bit RCODE[3] becomes RCODE3 at the ports and RCODE_3 inside.
proc spice_net {name ports} {
    set name [string trimleft [string trim $name] "\\"]
    if {[regexp {^(\w+)\[(\d+)\]$} $name -> base bit]} {
        if {"$base$bit" in $ports} { return "$base$bit" }
        return "${base}_$bit"
    }
    if {![regexp {^[\w.$]+$} $name]} { error "net name '$name' has no SPICE form" }
    return $name
}

# Cells by pin name from the mapped Verilog. Any statement other than a wire,
# port or cell instance stops the script, so nothing is dropped unseen.
proc verilog_to_spice {verilog spice top cells_top ports kit} {
    set pins [kit_pins $kit]
    set file [open $verilog r]
    set text [read $file]
    close $file
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text

    set body [lindex [regexp -inline "module\\s+$top\\s*\\(.*?\\);(.*)endmodule" $text] 1]
    if {$body eq ""} { error "$verilog holds no module $top" }

    set lines {}
    set count 0
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} { continue }
        if {[regexp {^(input|output|wire)\s} $statement]} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
            error "unexpected statement in $verilog: $statement"
        }
        if {![dict exists $pins $cell]} { error "$cell is not a kit cell" }
        set nets [dict create VDD VDD VSS VSS]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            if {$net eq ""} { error "$instance leaves $pin open" }
            dict set nets $pin [spice_net $net $ports]
        }
        set line "X[string trimleft $instance \\]"
        foreach pin [dict get $pins $cell] {
            if {![dict exists $nets $pin]} {
                # Complement outputs that the logic does not use stay as local nets.
                set net "${instance}_$pin"
                dict set nets $pin [string trimleft $net \\]
            }
            append line " " [dict get $nets $pin]
        }
        lappend lines "$line $cell"
        incr count
    }

    set out [open $spice w]
    puts $out "* =============================================================================="
    puts $out "* sequencer_cells.spice  sequencer as sg13g2 cells, generated by flow/synth.tcl"
    puts $out "* =============================================================================="
    puts $out ""
    puts $out "* $count cell instances. Cell pins follow the kit's sg13g2_stdcell.spice."
    puts $out ".subckt $cells_top [join $ports { }]"
    foreach line $lines { puts $out $line }
    puts $out ".ends $cells_top"
    close $out
    return $count
}

set count [verilog_to_spice $build/sequencer_bits.v $build/sequencer_cells.spice $top $cells_top $ports $kit_spice]
puts "sequencer_cells: $count cell instances"

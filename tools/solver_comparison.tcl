#!/usr/bin/env tclsh
# ==============================================================================
# solver_comparison.tcl  rejection deck under two solver settings at typical
# ==============================================================================

# Runs the rejection deck at typical once with gear and reltol 1e-4 (trtol 1
# under XSPICE) and once with the benches' setting, and prints the 0.5 MHz
# window's output and the rejection of each. The two runs take about two hours
# of CPU together, so this is a make target, not a CI step.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools measure.tcl]
source [file join $root tools combine.tcl]

set work [file join $root build solver_comparison]
set kit  [file join [bench::environment PDK_ROOT] ihp-sg13g2]
set settings {
    reference {method=gear reltol=1e-4}
    benches   {method=trap reltol=1e-3 xtrtol=7 klu}
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc read_file {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

set cells ""
foreach cell {rf_core lo_driver lo_driver_nc integrator gm_dac nc_mixer code_driver} {
    append cells [read_file [file join $root build netlist $cell.spice]] \n
}

set stimulus [read_file [file join $root benches stimulus.spice]]
if {[regsub -all -line {^\.options .*$} $stimulus "" stimulus] != 1} { error "stimulus.spice holds no single .options line" }

set pids {}
foreach {name options} $settings {
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    bench::write_spiceinit $folder
    set deck [read_file [file join $root benches rejection.sp]]
    set header "
.lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $kit/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $kit/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd = 1.2
.options $options
"
    set cosim [bench::cosim_subcircuit $root $folder]
    regsub {\.include \$ROOT/spice/sequencer_cosim\.spice} $deck ".include $cosim" deck
    regsub {\.include \$ROOT/benches/stimulus\.spice} $deck [string map {\\ \\\\ & \\&} $stimulus] deck
    regsub -all {\$ROOT} $deck $root deck
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 $header $cells] \n]
    set file [open [file join $folder rejection.sp] w]
    puts $file $deck
    close $file
    lappend pids [exec sh -c "cd $folder && ngspice -b rejection.sp > rejection.log 2>&1" &]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach pid $pids {
    bench::wait_for $pid
}

foreach {name options} $settings {
    set folder [file join $work $name]
    set columns [measure::read_columns [file join $folder rejection_waves.txt]]
    set times [measure::column $columns time]
    set windows [combine::windows $times [measure::column $columns v(sample)] [measure::column $columns v(az_a)] 0.6]
    set stop [measure::magnitude [combine::window_iq $columns 1 [lindex $windows 0] 60e-9]]
    set pass [measure::magnitude [combine::window_iq $columns 2 [lindex $windows 1] 60e-9]]
    set cpu [bench::cpu_seconds $folder rejection.sp]
    set result($name) [list [measure::db $pass] [measure::db [expr {$pass / $stop}]]]
    puts [format "%-10s %-36s pass %8.3f dBV  rejection %7.2f dB  cpu %7.0f s" $name $options {*}$result($name) $cpu]
}
lassign $result(reference) pass_reference rejection_reference
lassign $result(benches)   pass_benches   rejection_benches
puts [format "difference pass %.3f dB, rejection %.2f dB" \
    [expr {$pass_benches - $pass_reference}] [expr {$rejection_benches - $rejection_reference}]]

# ==============================================================================
# bench.tcl  running ngspice from the command benches
# ==============================================================================

package require Tcl 8.6

namespace eval bench {}

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc bench::root {} {
    return [file normalize [file join [file dirname [info script]] ..]]
}

# ngspice reads .spiceinit from the folder it starts in. It holds the kit's
# compact models and one thread, so every run is alike.
proc bench::write_spiceinit {folder} {
    set osdi [file join [bench::environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set ng_nomodcheck"
    puts $file "set norefvalue"
    puts $file "set numdgt=10"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $file "osdi [file join $osdi $model.osdi]"
    }
    close $file
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Runs one deck in batch mode and fails on any simulator error, including a
# measure that did not find its value and a co-simulation that loaded no
# sequencer, which ngspice reports only as a warning.
# ngspice starts in the run folder, where it finds its .spiceinit and where
# Icarus finds the linked sequencer.
proc bench::run {folder deck} {
    set log [file rootname $deck].log
    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {
        exec ngspice -b $deck > $log 2>@1
    } message]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set file [open [file join $folder $log] r]
    set text [read $file]
    close $file
    # A failed gmin stepping that ends in source stepping or in a transient
    # operating point is ngspice's normal start here; every other failure
    # stops the run.
    foreach pattern {
        {*Error*} {*error:*} {*Timestep too small*} {*timestep too small*}
        {*failed*} {*Simulation interrupted*}
        {*mismatched XSPICE/co-simulator*} {*Can't open*} {*cannot open*}
    } {
        foreach line [split $text \n] {
            if {[string match {*stepping failed*} $line]} { continue }
            if {[string match $pattern $line]} {
                error "ngspice run $deck failed: $line (log in $log)"
            }
        }
    }
    if {![bench::operating_point_found $text]} {
        error "ngspice run $deck found no operating point (log in $log)"
    }
    if {$status} {
        error "ngspice run $deck exited with an error: $message (log in $log)"
    }
    return $seconds
}

# An ngspice log found its operating point unless it is empty, or a stepping
# failed and neither source stepping nor the transient operating point then
# completed.
proc bench::operating_point_found {text} {
    if {[string trim $text] eq ""} { return 0 }
    if {![string match {*stepping failed*} $text]} { return 1 }
    return [expr {[string match {*Source stepping completed*} $text]
                  || [string match {*Transient op finished successfully*} $text]}]
}

# Waits for a background process. A finished child that Tcl has not reaped
# stays in /proc as a zombie, so its state is read, not its presence.
proc bench::wait_for {pid} {
    while {[file exists /proc/$pid/stat]} {
        set file [open /proc/$pid/stat r]
        set state [lindex [split [read $file]] 2]
        close $file
        if {$state eq "Z"} { return }
        after 5000
    }
}

# CPU seconds that ngspice reports for its transient analysis.
proc bench::cpu_seconds {folder deck} {
    set file [open [file join $folder [file rootname $deck].log] r]
    set text [read $file]
    close $file
    if {![regexp {Transient time\s*=?\s*([0-9.eE+-]+)} $text -> seconds]} {
        if {![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $text -> seconds]} {
            error "ngspice log of $deck reports no analysis time"
        }
    }
    return $seconds
}

proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ------------------------------------------------------------------------------
# Sequencer in co-simulation
# ------------------------------------------------------------------------------

# d_cosim hands its path to Icarus as written, relative to the run folder and
# in lower case, so the compiled sequencer is linked into the folder and the
# subcircuit names it there.
proc bench::cosim_subcircuit {root folder} {
    set vvp [file join $root build sequencer sequencer_cosim.vvp]
    if {![file exists $vvp]} { error "$vvp is missing; run make rtl" }
    set link [file join $folder sequencer_cosim.vvp]
    file delete $link
    file link -symbolic $link $vvp
    set file [open [file join $root spice sequencer_cosim.spice] r]
    set text [read $file]
    close $file
    set count [regsub -all {\$ROOT/build/sequencer/sequencer_cosim\.vvp} $text sequencer_cosim.vvp text]
    if {$count != 1} { error "sequencer_cosim.spice names its .vvp $count times, expected once" }
    set path [file join $folder sequencer_cosim.spice]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

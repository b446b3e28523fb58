# ==============================================================================
# harness.tcl  small test harness for the project's Tcl tests
# ==============================================================================

namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

# Known misses: cases that fail today and stay in, listed by name. They are
# printed and counted apart, and do not fail the run.
proc harness::known_miss {name} {
    variable misses
    lappend misses $name
}

proc harness::check {name body} {
    variable passed
    variable failed
    variable misses
    set outcome [catch {uplevel 1 $body} message]
    if {$outcome in {0 2} && $message eq "ok"} {
        incr passed
        return
    }
    if {$name in $misses} {
        puts "known miss: $name: $message"
        return
    }
    incr failed
    puts "FAIL: $name: $message"
}

# Passes when the body raises an error whose text matches the pattern.
proc harness::refuses {name pattern body} {
    variable passed
    variable failed
    if {[catch {uplevel 1 $body} message]} {
        if {[string match $pattern $message]} { incr passed; return }
        incr failed
        puts "FAIL: $name: wrong error: $message"
        return
    }
    incr failed
    puts "FAIL: $name: no error, returned $message"
}

proc harness::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return "got $value, expected $expected within $tolerance"
}

proc harness::finish {suite} {
    variable passed
    variable failed
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

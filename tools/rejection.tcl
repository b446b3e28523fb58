# ==============================================================================
# rejection.tcl  stopband tones against references of the same bank
# ==============================================================================

package require Tcl 8.6

namespace eval rejection {
    # Tone index of the windows that carry no tone
    variable quiet_tone 4
}

# Tone index of each window, read from the deck's tone waveform just after
# step 0 and just before the window ends. The tone changes inside step 0,
# where both codes are zero, so any other change means the deck and the
# sequencer disagree on the window edges.
proc rejection::window_tones {times tone windows} {
    set tones {}
    set number 1
    foreach span $windows {
        lassign $span start end
        set early [expr {round([measure::sample $times $tone [expr {$start + 5e-9}]])}]
        set late  [expr {round([measure::sample $times $tone [expr {$end - 1e-9}]])}]
        if {$early != $late} {
            error "tone changes inside window $number (index $early, then $late)"
        }
        lappend tones $early
        incr number
    }
    return $tones
}

# Rejection of each stopband tone, in dB, as a dict by tone index. magnitudes
# holds the combined output of each window, tones its tone index, and tone 0
# is the reference. Tone-free windows and window 1 are never read. Each
# stopband window is compared with the first reference window after it on
# the same bank, since windows alternate between banks A and B.
proc rejection::figures {magnitudes tones} {
    variable quiet_tone
    set count [llength $magnitudes]
    if {[llength $tones] != $count} { error "[llength $tones] tones for $count windows" }
    set result [dict create]
    for {set window 2} {$window <= $count} {incr window} {
        set tone [lindex $tones [expr {$window - 1}]]
        if {$tone == 0 || $tone == $quiet_tone} { continue }
        set reference 0
        for {set later [expr {$window + 2}]} {$later <= $count} {incr later 2} {
            if {[lindex $tones [expr {$later - 1}]] == 0} { set reference $later; break }
        }
        if {$reference == 0} { error "no reference window on the bank of window $window follows it" }
        set stop [lindex $magnitudes [expr {$window - 1}]]
        set pass [lindex $magnitudes [expr {$reference - 1}]]
        if {$stop <= 0.0} { error "window $window gave no output at all" }
        if {[dict exists $result $tone]} { error "tone $tone is read in two windows" }
        dict set result $tone [measure::db [expr {$pass / $stop}]]
    }
    return $result
}

# Gain of bank A over bank B, in dB, from the last reference window of each.
proc rejection::bank_difference_db {magnitudes tones} {
    set last(a) 0
    set last(b) 0
    set window 1
    foreach tone $tones {
        if {$window > 1 && $tone == 0} { set last([expr {$window % 2 ? "a" : "b"}]) $window }
        incr window
    }
    if {$last(a) == 0 || $last(b) == 0} { error "no reference window on each bank" }
    set a [lindex $magnitudes [expr {$last(a) - 1}]]
    set b [lindex $magnitudes [expr {$last(b) - 1}]]
    return [measure::db [expr {$a / $b}]]
}

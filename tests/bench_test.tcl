# ==============================================================================
# bench_test.tcl  known-answer tests of the operating-point check
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. tools bench.tcl]

# ------------------------------------------------------------------------------
# Logs that found an operating point
# ------------------------------------------------------------------------------

harness::check op_gmin_completed {
    set log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    if {![bench::operating_point_found $log]} { return "refused" }
    return ok
}
harness::check op_source_stepping_completed {
    set log "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    append log "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
    append log "Note: Starting source stepping\nNote: Source stepping completed\n"
    if {![bench::operating_point_found $log]} { return "refused" }
    return ok
}
harness::check op_transient_completed {
    set log "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
    append log "Note: Transient op started\nNote: Transient op finished successfully\n"
    if {![bench::operating_point_found $log]} { return "refused" }
    return ok
}

# ------------------------------------------------------------------------------
# Logs that did not
# ------------------------------------------------------------------------------

harness::check op_every_stepping_failed {
    set log "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
    append log "Note: Starting source stepping\nWarning: source stepping failed\n"
    if {[bench::operating_point_found $log]} { return "accepted" }
    return ok
}
harness::check op_transient_started_only {
    set log "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n"
    if {[bench::operating_point_found $log]} { return "accepted" }
    return ok
}
harness::check op_empty_log {
    if {[bench::operating_point_found ""]} { return "accepted" }
    return ok
}

harness::finish bench

# Magic batch run of one cell recipe or of the views

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
if {[catch {
    package require wo
    switch -- $env(WO_STEP) {
        cell { wo::cell $env(WO_CELL) }
        views { wo::views }
        default { error "unknown step $env(WO_STEP)" }
    }
} problem]} {
    puts stderr "ERROR: $problem"
    if {[info exists env(WO_DEBUG)]} { puts stderr $::errorInfo }
    exit 1
}
quit -noprompt

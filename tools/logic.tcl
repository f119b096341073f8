# Decoder testbench results

namespace eval logic {}

# Checks and failures from the testbench log. Exactly one result line is
# taken, and its failure count must equal the FAIL lines logged above it.
proc logic::result {text} {
    set results {}
    set failed 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "FAIL *" $line]} { incr failed }
        if {[string match "logic_tb:*" $line]} { lappend results $line }
    }
    if {[llength $results] == 0} { error "no result line" }
    if {[llength $results] > 1} { error "[llength $results] result lines" }

    set line [lindex $results 0]
    if {![regexp {^logic_tb: ([0-9]+) checks, ([0-9]+) failures$} $line -> checks failures]} {
        error "garbled result line '$line'"
    }
    scan $checks %d checks
    scan $failures %d failures
    if {$checks == 0} { error "no checks ran" }
    if {$failures > $checks} { error "$failures failures in $checks checks" }
    if {$failures != $failed} { error "the result line counts $failures failures, the log $failed" }
    return [dict create checks $checks failures $failures]
}

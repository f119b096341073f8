# Command bench helpers

namespace eval bench {
    namespace export fail read_text write_text
}

proc bench::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc bench::read_text {path} {
    if {[catch {open $path} handle]} { fail "can't read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Folder, netlist and header that signoff hands a command bench
proc bench::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} { fail "$name is not set" }
    }
    return $::env(SIGNOFF_DIR)
}

# Run one deck in batch, failing on any ngspice error in its log
proc bench::ngspice {deck log what} {
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} { fail "ngspice failed on $what: see $log" }
    set text [read_text $log]
    if {[regexp -line {^(Error|ERROR).*$|simulation\(s\) aborted|Timestep too small} $text problem]} {
        fail "ngspice on $what: $problem"
    }
}

# Copy the netlist with the loop opened at a net: a series voltage source and a
# shunt current source for double injection. A common-gate loop opens at the
# gate of the device whose source is the input (either end, as extraction
# names them); a diode loop opens between the
# drains on the net and every gate and resistor end on it. Devices may come
# split into fingers.
proc bench::open_loop {text subckt net input} {
    set inside 0
    set found {}
    set out {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set inside [expr {[string tolower [lindex $words 1]] eq $subckt}] }
        if {$inside && [string match x* $first] && [llength $words] > 3} {
            set model [lsearch -inline -regexp $words {(?i)^sky130_fd_pr__}]
            if {[regexp -nocase {__[np]fet} $model] && [lindex $words 2] eq $net
                    && ($input eq "-" || $input in [lrange $words 1 3])} {
                lappend found [lindex $words 0]
                set words [lreplace $words 2 2 ${net}_load]
            } elseif {$input eq "-" && [regexp -nocase {__res_} $model]} {
                foreach index {1 2} {
                    if {[lindex $words $index] eq $net} {
                        lappend found [lindex $words 0]
                        set words [lreplace $words $index $index ${net}_load]
                    }
                }
            }
            set line [join $words]
        }
        if {$inside && $first eq ".ends"} {
            lappend out "Vbreak ${net}_load $net dc 0 ac {vinj}"
            lappend out "Ibreak 0 $net dc 0 ac {iinj}"
            set inside 0
        }
        lappend out $line
    }
    if {[llength $found] == 0} { error "$subckt has no gate on $net to open[expr {$input eq "-" ? "" : " with its source on $input"}]" }
    return [join $out \n]
}

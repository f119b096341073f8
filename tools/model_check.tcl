# BSIM4 parameter checks

namespace eval modelcheck {}

proc modelcheck::fail {message} {
    return -code error "model_check: $message"
}

proc modelcheck::read_file {path} {
    if {![file readable $path]} { fail "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Device and model bin of a checked model name, as xdut.xout.xmncs:pshort_model.41
proc modelcheck::split_name {name} {
    set at [string last : $name]
    if {$at <= 0 || $at == [string length $name] - 1} { fail "model '$name' names no device" }
    return [list [string range $name 0 [expr {$at - 1}]] [string range $name [expr {$at + 1}] end]]
}

# Messages of BSIM4's parameter check in what ngspice wrote to stderr (or in
# bsim4v5.out), each {device model level message}, and the device at which a
# fatal check stopped the run, or "" where none did
proc modelcheck::read_checks {path} {
    set lines [split [read_file $path] \n]
    set checks {}
    set stopped ""
    set device ""
    set count 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [string trimright [lindex $lines $index]]

        # close a block at a blank line or any foreign line
        if {$device ne "" && ![regexp {^(Fatal|Warning): |^\s+\S} $line]} {
            if {$count == 0} { fail "$path: the check of $device gives no message" }
            set device ""
        }

        if {[regexp {^Checking parameters for BSIM 4\.\d+ model (\S+)$} $line -> name]} {
            lassign [split_name $name] device model
            set count 0
        } elseif {[string match "Checking parameters for*" $line]} {
            fail "$path: unread check header '$line'"
        } elseif {$device ne "" && [regexp {^(Fatal|Warning): (.+)$} $line -> level message]} {
            lappend checks [list $device $model $level $message]
            incr count
        } elseif {$device ne "" && $count > 0} {
            lset checks end 3 "[lindex $checks end 3] [string trim $line]"
        } elseif {[string match "Fatal error: detected during BSIM4*" $line]} {
            set next [string trim [lindex $lines [incr index]]]
            if {![regexp {^model (\S+) of device instance \S+$} $next -> name]} {
                fail "$path: a fatal check names no model: '$next'"
            }
            set stopped [lindex [split_name $name] 0]
        }
    }
    if {$device ne "" && $count == 0} { fail "$path: the check of $device gives no message" }
    if {$stopped ne "" && [lsearch -index 0 -exact [lsearch -all -inline -index 2 -exact $checks Fatal] $stopped] < 0} {
        fail "$path: the run stopped at $stopped, which has no fatal message"
    }
    return [dict create checks $checks stopped $stopped]
}

# True when the deck's closing print shows that the operating point was solved
proc modelcheck::completed {path} {
    set text [read_file $path]
    if {![regexp -line {^model_check_vdd = (\S+)} $text -> value]} { return 0 }
    return [expr {[string is double -strict $value] && $value > 0}]
}

# Instances of each subcircuit, {parent {instance {name child}}}, with the top
# level as parent ""; names are keyed in lower case
proc modelcheck::hierarchy {text} {
    regsub -all {\n\+} $text { } text
    set result [dict create "" {}]
    set parent ""
    foreach line [split $text \n] {
        regsub -all {'[^']*'} $line {''} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set parent [string tolower [lindex $words 1]]
            dict set result $parent {}
            continue
        }
        if {$first eq ".ends"} { set parent ""; continue }
        if {![string match x* $first] || [llength $words] < 3} continue
        set end [lsearch -glob $words *=*]
        set child [lindex $words [expr {$end < 0 ? "end" : $end - 1}]]
        dict set result $parent $first [list [lindex $words 0] [string tolower $child]]
    }
    return $result
}

# Block of a device path: the innermost own subcircuit on it (not a kit cell),
# with the instance in it that holds the device and the device's name there
proc modelcheck::locate {hierarchy path} {
    set parent ""
    set block ""
    set names {}
    set holder {}
    foreach part [split [string tolower $path] .] {
        if {![dict exists $hierarchy $parent] || ![dict exists $hierarchy $parent $part]} {
            fail "device $path does not resolve at '$part'"
        }
        lassign [dict get $hierarchy $parent $part] name child
        if {![string match sky130_* $parent]} {
            set block $parent
            set holder $name
            set names {}
        }
        lappend names $name
        set parent $child
    }
    if {![string match sky130_fd_pr__* $parent]} { fail "device $path is no kit device" }
    return [list [expr {$block eq "" ? "bench" : $block}] $block $holder [join $names .]]
}

# Netlist text without one instance of a subcircuit (or of the top level)
proc modelcheck::remove {text parent instance} {
    set inside ""
    set out {}
    set dropping 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$dropping && [string match +* $first]} continue
        set dropping 0
        if {$first eq ".subckt"} { set inside [string tolower [lindex $words 1]] }
        if {$inside eq $parent && $first eq [string tolower $instance]} {
            set dropping 1
            incr found
            continue
        }
        if {$first eq ".ends"} { set inside "" }
        lappend out $line
    }
    if {$found != 1} { fail "[expr {$parent eq "" ? "the top level" : $parent}] has $found instances $instance" }
    return [join $out \n]
}

# Findings of one run, as the model_check bench writes them
proc modelcheck::read_findings {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {![regexp {^complete after (\d+) runs?$} [lindex $lines end] -> runs]} { fail "$path does not end in a completed check" }
    set findings {}
    foreach line [lrange $lines 0 end-1] {
        set fields [split $line \t]
        if {[llength $fields] != 5 || [lindex $fields 0] ni {Fatal Warning}} { fail "$path: unread line '$line'" }
        lappend findings $fields
    }
    return $findings
}

# Summary of the runs under a folder, each FOLDER/RUN/spec/model_check/*/findings.txt
proc modelcheck::report {base runs} {
    set fatal 0
    foreach run $runs {
        set paths [glob -nocomplain [file join $base $run spec model_check * findings.txt]]
        if {[llength $paths] != 1} { fail "$run: [llength $paths] findings files under [file join $base $run]" }
        set findings [read_findings [lindex $paths 0]]
        set devices [lsort -unique [lmap finding [lsearch -all -inline -index 0 -exact $findings Fatal] {lrange $finding 1 2}]]
        set warned [lsort -unique [lmap finding [lsearch -all -inline -index 0 -exact $findings Warning] {lrange $finding 1 2}]]
        set only 0
        foreach device $warned { if {$device ni $devices} { incr only } }
        puts [format "%s: %d devices outside their model's range, %d more with warnings only" $run [llength $devices] $only]
        foreach finding [lsearch -all -inline -index 0 -exact $findings Fatal] {
            lassign $finding level block device model message
            puts "  $run $block $device ($model) Fatal: $message"
        }

        # Group warnings by block, model bin and message
        set groups [dict create]
        foreach finding [lsearch -all -inline -index 0 -exact $findings Warning] {
            lassign $finding level block device model message
            dict lappend groups [list $block $model $message] $device
        }
        dict for {key devices_warned} $groups {
            lassign $key block model message
            puts "  $run $block [join $devices_warned {, }] ($model) Warning: $message"
        }
        incr fatal [llength $devices]
    }
    return $fatal
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tools/model_check.tcl FOLDER RUN..., with FOLDER/RUN from signoff sim ... model_check --out FOLDER/RUN"
        exit 2
    }
    if {[catch {modelcheck::report [lindex $argv 0] [lrange $argv 1 end]} fatal]} {
        puts stderr $fatal
        exit 1
    }
    if {$fatal > 0} {
        puts "model_check: $fatal devices outside their model's range"
        exit 1
    }
    puts "model_check: every device inside its model's range"
}

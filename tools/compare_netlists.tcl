#!/usr/bin/env tclsh
# Block netlist against its xschem netlist

proc fail {message} {
    puts stderr "compare: $message"
    exit 1
}

# Devices of a netlist: instance -> {nodes model w l nf}, wire loads left out
proc devices {path} {
    if {[catch {open $path} handle]} { fail "can't read $path" }
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set found [dict create]
    set ports ""
    foreach line [split $text \n] {
        set line [lindex [split $line \$] 0]
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} { set ports [lrange $words 1 end] }
        if {![string match -nocase x* [lindex $words 0]]} continue
        set nodes {}
        set model ""
        set params [dict create nf 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nodes $word
            }
        }
        # A resistor is the same either way round
        if {[string match *res_* $model]} { set nodes [concat [lsort [lrange $nodes 0 1]] [lrange $nodes 2 end]] }
        set key [string tolower [lindex $words 0]]
        dict set found $key [list $nodes $model [dict get $params w] [dict get $params l] [dict get $params nf]]
    }
    return [list $ports $found]
}

lassign $argv source written
lassign [devices $source] source_ports expected
lassign [devices $written] written_ports actual
set problems 0
if {$source_ports ne $written_ports} { puts "ports differ: $source_ports / $written_ports"; incr problems }
dict for {instance device} $expected {
    if {![dict exists $actual $instance]} {
        puts "$instance is missing"
        incr problems
    } elseif {[dict get $actual $instance] ne $device} {
        puts "$instance differs: $device / [dict get $actual $instance]"
        incr problems
    }
}
foreach instance [dict keys $actual] {
    if {![dict exists $expected $instance]} { puts "$instance is extra"; incr problems }
}
if {$problems} { fail "$written differs from $source in $problems places" }
puts "compare: [file tail $written] matches [file tail $source], [dict size $expected] devices"

#!/usr/bin/env tclsh
# Mapped decoder to kit-cell SPICE
package require json

proc fail {message} {
    puts stderr "json2spice: $message"
    exit 1
}

lassign $argv source target
if {[llength $argv] != 2} { fail "usage: tclsh tools/json2spice.tcl build/risquad_ctrl.json build/risquad_ctrl.spice" }
if {[catch {open $source} handle]} { fail "can't read $source" }
set design [json::json2dict [read $handle]]
close $handle

# Read the kit cells' port orders
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
if {[catch {open $library} handle]} { fail "can't read $library" }
array set cell_ports {}
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)$} $line -> cell ports]} {
        set cell_ports($cell) [regexp -all -inline {\S+} $ports]
    }
}
close $handle

set modules [dict get $design modules]
if {[dict size $modules] != 1} { fail "expected one flattened module, found [dict keys $modules]" }
set name [lindex [dict keys $modules] 0]
set module [dict get $modules $name]

# Name each bit after its port
array set net {}
set ports {vdd vss}
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    foreach bit $bits index [lrange {0 1 2 3 4 5 6 7} 0 [expr {[llength $bits] - 1}]] {
        set node [expr {[llength $bits] > 1 ? "$port$index" : $port}]
        regsub -all {\[([0-9]+)\]} $node {\1} node
        if {[info exists net($bit)]} { fail "ports $net($bit) and $node share one net" }
        if {$bit in {0 1}} { fail "port $port is tied to a constant" }
        set net($bit) $node
        lappend ports $node
    }
}
proc node {bit} {
    global net
    if {$bit eq "0"} { return vss }
    if {$bit eq "1"} { return vdd }
    if {![info exists net($bit)]} { set net($bit) "n$bit" }
    return $net($bit)
}

set count 0
set out [open $target w]
puts $out "* risquad_ctrl, written by tools/json2spice.tcl from the Yosys netlist; do not edit"
puts $out ".subckt $name [join $ports]"
dict for {instance cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![info exists cell_ports($type)]} { fail "$instance: $type is not a sky130_fd_sc_hd cell" }
    set connections [dict get $cell connections]
    # Put the supply pins that Yosys does not see on the rails
    set nodes {}
    foreach pin $cell_ports($type) {
        switch -- $pin {
            VPWR - VPB { lappend nodes vdd }
            VGND - VNB { lappend nodes vss }
            default {
                if {![dict exists $connections $pin]} { fail "$instance: $type pin $pin is not connected" }
                lappend nodes [node [lindex [dict get $connections $pin] 0]]
            }
        }
    }
    puts $out "Xctrl[incr count] [join $nodes] $type"
}
puts $out ".ends"
close $out
puts "json2spice: $name, [dict size [dict get $module cells]] cells -> $target"

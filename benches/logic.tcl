#!/usr/bin/env tclsh
# Decoder logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools logic.tcl]
namespace import bench::fail bench::read_text

set folder [bench::folder]

# Compile the testbench with the model and the decoder's RTL
puts "logic: compiling"
set image [file join $folder logic_tb.vvp]
set sources {}
foreach path {rtl/risquad_ctrl.sv model/risquad_model.sv benches/logic_tb.sv} {
    set source [file join $root $path]
    if {![file readable $source]} { fail "no $path" }
    lappend sources $source
}
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} { fail "iverilog failed: $message" }

# Run it, keeping the whole log
puts "logic: running"
set log [file join $folder logic_tb.log]
if {[catch {exec vvp -n $image > $log 2>@1}]} { fail "vvp failed, see $log" }
set text [read_text $log]

# Show the progress and every failed check
foreach line [split $text \n] {
    if {[string match "FAIL *" $line] || [regexp {: [0-9]+ checks, [0-9]+ failures} $line]} { puts $line }
}

# Read the result line
if {[catch {logic::result $text} result]} { fail "$log: $result" }
puts "failures = [dict get $result failures]"

#!/usr/bin/env tclsh
# Decoder reset test in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools measure.tcl]
namespace import bench::fail bench::read_text
set folder [bench::folder]

# Check the tools and sources
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set testbench [file join $root benches reset_tb.sv]
set rtl [file join $root rtl risquad_ctrl.sv]
set netlist [file join $root build risquad_ctrl.v]
set primitives [file join $models primitives.v]
set cells [file join $models sky130_fd_sc_hd.v]
foreach path [list $testbench $rtl $primitives $cells] {
    if {![file isfile $path]} { fail "no $path" }
}
if {![file isfile $netlist]} { fail "no $netlist: run make decoder" }
if {[file mtime $netlist] < [file mtime $rtl]} { fail "$netlist is older than $rtl: run make decoder" }

# Take the kit's functional cell models without power pins, because the
# netlist leaves the pins unconnected and the power-good primitives would then
# drive X. UNIT_DELAY is only read by the flip-flop models, which still need it
# defined.
set views [list \
    rtl {} [list $rtl] \
    netlist {-DNETLIST -DFUNCTIONAL -DUNIT_DELAY=#1} [list $netlist $primitives $cells]]

# Compile and run each view, then count its unknown outputs
set total 0
foreach {view defines sources} $views {
    set program [file join $folder reset_$view.vvp]
    set compile_log [file join $folder reset_${view}_compile.log]
    set log [file join $folder reset_$view.log]
    file delete $program $log

    puts "reset: compiling the $view view"
    if {[catch {exec iverilog -g2012 {*}$defines -s reset_tb -o $program $testbench {*}$sources > $compile_log 2>@1}]} {
        fail "iverilog failed on the $view view: see $compile_log"
    }

    puts "reset: running the $view view"
    if {[catch {exec vvp -n $program > $log 2>@1}]} { fail "vvp failed on the $view view: see $log" }
    if {[catch {measure::reset_result [read_text $log]} result]} { fail "$view view: $result (see $log)" }

    dict with result {
        puts "reset: $view view, $unknown unknown outputs over $checks checks after EN low, $unjudged at power-up (not judged)"
    }
    incr total [dict get $result unknown]
}
puts "unknown_outputs = $total"

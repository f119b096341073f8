#!/usr/bin/env tclsh
# BSIM4 parameter checks of every device in the whole filter

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools model_check.tcl]
namespace import bench::fail bench::read_text bench::write_text
set folder [bench::environment]

# Gather every netlist into one text, so that a device can be dropped from it
set text [read_text $env(SIGNOFF_NETLIST)]
foreach path [list [file join $root spice cdta.spice] [file join $root spice risquad.spice] [file join $root benches fixture.inc]] {
    set body [read_text $path]
    if {![regsub -all -line {^\.include .*$} $body {} body] && [file tail $path] ne "cdta.spice"} {
        fail "$path no longer includes the level below as this bench expects"
    }
    append text "\n$body\n"
}

# BSIM4 checks each model once as the circuit is set up, and a fatal check
# stops the run at the first device it refuses. Drop that device and run
# again until every device has been checked, which the solved operating point
# shows.
set findings {}
set limit 50
for {set run 1} {$run <= $limit} {incr run} {
    set deck [file join $folder check_$run.sp]
    write_text $deck "* model check, run $run
.include \"$env(SIGNOFF_HEADER)\"
$text
.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1
.control
unset ng_nomodcheck
op
let model_check_vdd = v(vdd)
print model_check_vdd
.endc
.end
"
    set log [file join $folder check_$run.log]
    set errors [file join $folder check_$run.err]
    set written [file join $folder bsim4v5.out]
    file delete $written
    puts "model_check: run $run"

    # Run in the folder, where BSIM4 writes bsim4v5.out
    set here [pwd]
    cd $folder
    catch {exec ngspice -b $deck > $log 2> $errors}
    cd $here

    if {[catch {modelcheck::read_checks $errors} result]} { fail $result }
    set checks [dict get $result checks]
    set stopped [dict get $result stopped]

    # bsim4v5.out keeps the last model with messages, which stderr must hold too
    if {[file exists $written]} {
        if {[catch {modelcheck::read_checks $written} last]} { fail $last }
        foreach check [dict get $last checks] {
            if {$check ni $checks} { fail "stderr of run $run misses '[join $check]' of bsim4v5.out" }
        }
    }

    set hierarchy [modelcheck::hierarchy $text]
    foreach check $checks {
        lassign $check device model level message
        if {[catch {modelcheck::locate $hierarchy $device} place]} { fail $place }
        set finding [list $level [lindex $place 0] [lindex $place 3] $model $message]
        if {$finding ni $findings} { lappend findings $finding }
    }
    if {$stopped eq ""} break

    lassign [modelcheck::locate $hierarchy $stopped] block parent holder name
    puts "model_check: run $run stopped at $block $name, dropped for the next run"
    if {[catch {modelcheck::remove $text $parent $holder} text]} { fail $text }
}
if {$run > $limit} { fail "still stopped by fatal checks after $limit runs" }
if {![modelcheck::completed $log]} { fail "run $run solved no operating point, so not every device was checked: see $log" }

# Findings and figures
set lines {}
foreach finding $findings {
    lassign $finding level block device model message
    puts "model_check: $block $device ($model) $level: $message"
    lappend lines [join $finding \t]
}
lappend lines "complete after $run runs"
write_text [file join $folder findings.txt] "[join $lines \n]\n"
set fatal [lsort -unique [lmap finding [lsearch -all -inline -index 0 -exact $findings Fatal] {lrange $finding 1 2}]]
set warned [lsort -unique [lmap finding [lsearch -all -inline -index 0 -exact $findings Warning] {lrange $finding 1 2}]]
puts "fatal_devices = [llength $fatal]"
puts "warned_devices = [llength $warned]"

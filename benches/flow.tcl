#!/usr/bin/env tclsh
# Decoder through the stock OpenROAD flow

package require json

namespace eval flow {
    variable corners {slow fast}
}

# Read one metrics file of the flow as a dictionary
proc flow::metrics {path} {
    if {[catch {open $path} handle]} { error "no metrics file $path" }
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "can't parse $path"
    }
    return $metrics
}

proc flow::number {metrics name path} {
    if {![dict exists $metrics $name]} { error "$path has no $name" }
    set value [dict get $metrics $name]
    if {![string is double -strict $value]} { error "$name in $path is not a number: $value" }
    return $value
}

# Slack of one check at one corner
# OpenSTA gives about 1e30 where no path is timed, which must not pass as a
# large slack.
proc flow::slack {metrics check corner path} {
    set name finish__timing__${check}__ws__corner:$corner
    set value [number $metrics $name $path]
    if {abs($value) >= 1e6} { error "$name in $path is $value, so no path was timed" }
    return $value
}

# Figures from the logs folder of one run: route violations, and the worst of
# setup and hold at each corner in ns
proc flow::figures {logs} {
    variable corners

    # Count detailed-route DRC violations and nets with antenna violations
    set path [file join $logs 5_2_route.json]
    set route [metrics $path]
    set violations 0
    foreach name {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        set count [number $route $name $path]
        if {![string is entier -strict $count] || $count < 0} { error "$name in $path is not a count: $count" }
        incr violations $count
    }
    set figures [list route_violations $violations]

    # Take the worse check at each corner
    set path [file join $logs 6_report.json]
    set final [metrics $path]
    foreach check {setup hold} { set worst($check) {} }
    foreach corner $corners {
        set setup [slack $final setup $corner $path]
        set hold [slack $final hold $corner $path]
        lappend worst(setup) $setup
        lappend worst(hold) $hold
        lappend figures slack_${corner}_ns [expr {min($setup, $hold)}]
    }

    # Match the corners against the flow's own worst slack
    foreach check {setup hold} {
        set overall [number $final finish__timing__${check}__ws $path]
        set lowest [tcl::mathfunc::min {*}$worst($check)]
        if {abs($overall - $lowest) > 1e-3} {
            error "worst $check slack in $path is $overall ns, but its corners give $lowest ns"
        }
    }
    return $figures
}

# Stop here when the tests source this file
if {[file normalize [info script]] ne [file normalize $argv0]} { return }

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
namespace import bench::fail

# Check the environment and tools
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
}
set folder [file normalize [bench::folder]]
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file readable $makefile]} { fail "no ORFS Makefile at $makefile" }

# Run the flow from a clean folder
# The flow runs from the bench's folder, so that nothing is written next to
# the Makefile, and without an outer make's flags.
set work [file join $folder orfs]
set log [file join $folder flow.log]
file delete -force $work
file mkdir $work
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }
cd $folder
puts "flow: running ORFS on risquad_ctrl to the final report, log in $log"
if {[catch {exec make -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish > $log 2>@1}]} {
    set lines [split [string trimright [bench::read_text $log]] \n]
    puts stderr [join [lrange $lines end-15 end] \n]
    fail "the flow failed, see $log"
}
puts "flow: routed, reading the metrics"

# Print the figures
set logs [file join $work logs sky130hd risquad_ctrl base]
if {[catch {flow::figures $logs} figures]} { fail $figures }
dict for {name value} $figures { puts "$name = $value" }

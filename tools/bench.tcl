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

# Run folder that signoff hands a command bench
proc bench::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    file mkdir $::env(SIGNOFF_DIR)
    return $::env(SIGNOFF_DIR)
}

# Folder, netlist and header that signoff hands a command bench of cells
proc bench::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} { fail "$name is not set" }
    }
    return [folder]
}

# Copy the top level as risquad_metered, with an ammeter Vmeter_PORT in series
# with each listed port of the CDTA instance
proc bench::metered_top {root folder ports} {
    set top [read_text [file join $root spice risquad.spice]]
    set count 0
    set lines {}
    foreach line [split $top \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .include { set line ".include \"[file join $root spice [lindex $words 1]]\"" }
            .subckt { set line [join [lreplace $words 1 1 risquad_metered]] }
            xcdta {
                foreach port $ports {
                    set at [lsearch -exact $words $port]
                    if {$at < 0} { fail "Xcdta in spice/risquad.spice has no $port" }
                    set words [lreplace $words $at $at ${port}_metered]
                }
                set line [join $words]
                incr count
            }
            .ends {
                foreach port $ports { lappend lines "Vmeter_$port $port ${port}_metered 0" }
            }
        }
        lappend lines $line
    }
    if {$count != 1} { fail "spice/risquad.spice has $count Xcdta lines" }
    set path [file join $folder metered.spice]
    write_text $path [join $lines \n]
    return $path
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

# Write and run one AC deck of an opened loop, return the table it wrote. The
# fixture instantiates the circuit and opens a .control block.
proc bench::run_loop_case {loop net netlist path fixture folder run vinj iinj} {
    set data [file join $folder stab_${loop}_$run.txt]
    set deck [file join $folder stab_${loop}_$run.sp]
    set driver $path.$net
    if {[regexp {^(.*)\.[^.]+:(.+)$} $path -> parent outside]} {
        set path [lindex [split $path :] 0]
        set driver $parent.$outside
    }
    write_text $deck "* stab loop $loop, $run injection
.include \"$::env(SIGNOFF_HEADER)\"
.include \"$netlist\"
.param vinj=$vinj iinj=$iinj
$fixture
set wr_singlescale
set wr_vecnames
ac dec 40 1k 2g
let d_re = real(v($driver))
let d_im = imag(v($driver))
let l_re = real(v($path.${net}_load))
let l_im = imag(v($path.${net}_load))
let i_re = real(i(v.$path.vbreak))
let i_im = imag(i(v.$path.vbreak))
wrdata $data d_re d_im l_re l_im i_re i_im
.endc
.end
"
    ngspice $deck [file join $folder stab_${loop}_$run.log] "loop $loop ($run)"
    return [measure::read_table $data]
}

# Phase margin of one loop by Middlebrook's double injection: returns the
# margin in degrees, the unity crossing in Hz and the low-frequency gain in dB
proc bench::loop_margin {source loop subckt net input path fixture folder} {
    set netlist [file join $folder netlist_$loop.spice]
    if {[catch {open_loop $source $subckt $net $input} broken]} { fail $broken }
    write_text $netlist $broken
    set voltage [run_loop_case $loop $net $netlist $path $fixture $folder v 1 0]
    set current [run_loop_case $loop $net $netlist $path $fixture $folder i 0 1]
    set freqs [measure::column $voltage frequency]
    set loop_gain {}
    foreach dr [measure::column $voltage d_re] di [measure::column $voltage d_im] \
            lr [measure::column $voltage l_re] li [measure::column $voltage l_im] \
            ir [measure::column $current i_re] ii [measure::column $current i_im] {
        # Tv = -V(driver)/V(load), Ti = I(driver)/I(load) with I(load) = -i(Vbreak)
        set tv [measure::cmul {-1 0} [measure::cdiv [list $dr $di] [list $lr $li]]]
        set ti [measure::cdiv [list [expr {1.0 + $ir}] $ii] [list [expr {-$ir}] [expr {-$ii}]]]
        lappend loop_gain [measure::middlebrook $tv $ti]
    }
    if {[catch {measure::phase_margin $freqs $loop_gain} result]} { fail "loop $loop: $result" }
    lassign $result margin crossing
    lassign [lindex $loop_gain 0] re im
    return [list $margin $crossing [measure::db [expr {hypot($re, $im)}]]]
}

# Copy the top level and the CDTA with a 0 V source Vfeed_INSTANCE between
# vdd and the supply pin of each block instance, so that a deck can put the
# supply ripple on one block at a time
proc bench::split_supply {root folder} {
    set lines {}
    set feeds {}
    foreach name {cdta.spice risquad.spice} {
        foreach line [split [read_text [file join $root spice $name]] \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".include"} { continue }
            if {$first eq ".subckt"} { set inside [string tolower [lindex $words 1]] }
            if {[string match x* $first] && [lindex $words 1] eq "vdd" && ![string match *__* [lindex $words end]]} {
                set line [join [lreplace $words 1 1 vdd_$first]]
                lappend lines $line "Vfeed_$first vdd_$first vdd dc 0 ac 0"
                lappend feeds $inside $first
                continue
            }
            lappend lines $line
        }
    }
    if {[llength $feeds] < 2} { fail "spice/risquad.spice has no block on vdd" }
    set path [file join $folder split.spice]
    write_text $path [join $lines \n]
    return [list $path $feeds]
}

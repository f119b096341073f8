#!/usr/bin/env tclsh
# Input loop phase margins

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]

proc fail {message} {
    puts stderr "stab: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set folder $::env(SIGNOFF_DIR)

# Loop name, subcircuit, break net, input net of a common-gate loop ("-" for a
# diode loop), path of its instance from the bench. A break net that is a port
# is probed on the net that the instance line gives it.
set loops {
    p        cdta_diff  gp   p    xdut.xcdta.xdiff
    n        cdta_diff  gn   n    xdut.xcdta.xdiff
    in       in_mux     gin  iin  xdut.xmux
    dp       cdta_diff  dp   -    xdut.xcdta.xdiff
    dn       cdta_diff  dn   -    xdut.xcdta.xdiff
    dcp      cdta_diff  dcp  -    xdut.xcdta.xdiff
    gm_nd    cdta_gm    nd   -    xdut.xcdta.xgm
    mux_gp   in_mux     gp   -    xdut.xmux
    mux_gn2  in_mux     gn2  -    xdut.xmux
    out_zc   out_mirror zc   -    xdut.xout:zc
    out_gpo  out_mirror gpo  -    xdut.xout
    out_kg   out_mirror kg   -    xdut.xout
}

proc read_text {path} {
    if {[catch {open $path} handle]} { fail "can't read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Copy the netlist with the loop opened at a net: a series voltage source and a
# shunt current source for double injection. A common-gate loop opens at the
# gate of the device whose source is the input; a diode loop opens between the
# drains on the net and every gate and resistor end on it. Devices may come
# split into fingers.
proc broken_netlist {text subckt net input} {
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
                    && ($input eq "-" || [lindex $words 3] eq $input)} {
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
    if {[llength $found] == 0} { fail "$subckt has no gate on $net to open[expr {$input eq "-" ? "" : " with its source on $input"}]" }
    return [join $out \n]
}

# Write and run one AC deck, return the table it wrote
proc run_case {loop net netlist path run vinj iinj} {
    global folder root env
    set data [file join $folder stab_${loop}_$run.txt]
    set deck [file join $folder stab_${loop}_$run.sp]
    set driver $path.$net
    if {[regexp {^(.*)\.[^.]+:(.+)$} $path -> parent outside]} {
        set path [lindex [split $path :] 0]
        set driver $parent.$outside
    }
    set probe "let d_re = real(v($driver))
let d_im = imag(v($driver))
let l_re = real(v($path.${net}_load))
let l_im = imag(v($path.${net}_load))
let i_re = real(i(v.$path.vbreak))
let i_im = imag(i(v.$path.vbreak))
wrdata $data d_re d_im l_re l_im i_re i_im"
    write_text $deck "* stab loop $loop, $run injection
.include \"$env(SIGNOFF_HEADER)\"
.include \"$netlist\"
.param vinj=$vinj iinj=$iinj
.param sel0_level=1 sel1_level=1 sel2_level=0 en_level=1
.include \"[file join $root benches fixture.inc]\"
.control
set wr_singlescale
set wr_vecnames
alter iin acmag = 0
ac dec 40 1k 2g
$probe
.endc
.end
"
    set log [file join $folder stab_${loop}_$run.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} { fail "ngspice failed on loop $loop ($run): see $log" }
    set text [read_text $log]
    if {[regexp -line {^(Error|ERROR).*$|simulation\(s\) aborted|Timestep too small} $text problem]} {
        fail "ngspice on loop $loop ($run): $problem"
    }
    return [measure::read_table $data]
}

set source [read_text $env(SIGNOFF_NETLIST)]
foreach {loop subckt net input path} $loops {
    puts "stab: loop $loop, break at $subckt $net"
    set netlist [file join $folder netlist_$loop.spice]
    write_text $netlist [broken_netlist $source $subckt $net $input]
    set voltage [run_case $loop $net $netlist $path v 1 0]
    set current [run_case $loop $net $netlist $path i 0 1]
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
    puts [format "stab: loop %s, low-frequency gain %.1f dB, unity at %.3g Hz" $loop [measure::db [expr {hypot($re, $im)}]] $crossing]
    puts [format "pm_%s_deg = %.4g" $loop $margin]
}

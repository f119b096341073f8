#!/usr/bin/env tclsh
# Input loop phase margins

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools bench.tcl]
namespace import bench::fail bench::read_text bench::write_text
set folder [bench::environment]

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
    bench::ngspice $deck [file join $folder stab_${loop}_$run.log] "loop $loop ($run)"
    return [measure::read_table $data]
}

set source [read_text $env(SIGNOFF_NETLIST)]
foreach {loop subckt net input path} $loops {
    puts "stab: loop $loop, break at $subckt $net"
    set netlist [file join $folder netlist_$loop.spice]
    if {[catch {bench::open_loop $source $subckt $net $input} broken]} { fail $broken }
    write_text $netlist $broken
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

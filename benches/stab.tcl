#!/usr/bin/env tclsh
# Loop phase margins of the whole filter

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools bench.tcl]
namespace import bench::fail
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

# Open each loop in the whole filter, in bandstop
set fixture "
.param sel0_level=1 sel1_level=1 sel2_level=0 en_level=1
.include \"[file join $root benches fixture.inc]\"
.control
alter iin acmag = 0"

set source [bench::read_text $env(SIGNOFF_NETLIST)]
foreach {loop subckt net input path} $loops {
    puts "stab: loop $loop, break at $subckt $net"
    lassign [bench::loop_margin $source $loop $subckt $net $input $path $fixture $folder] margin crossing gain
    puts [format "stab: loop %s, low-frequency gain %.1f dB, unity at %.3g Hz" $loop $gain $crossing]
    puts [format "pm_%s_deg = %.4g" $loop $margin]
}

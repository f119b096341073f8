#!/usr/bin/env tclsh
# Regulated input loops of the CDTA alone

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools bench.tcl]
set folder [bench::environment]

# Load the CDTA with the filter's R, C1 and C2, bias it as bias_cgm does at
# typical, and hold zc at the output mirror's diode level
set fixture "
.include \"[file join $root spice cdta.spice]\"
Xdut vdd vss en p n z zc x vref ibias_diff ibias_gm cdta
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Ibias_diff vdd ibias_diff 10u
Ibias_gm vdd ibias_gm 10u
Vref vref 0 0.97
Vzc zc 0 0.6
XR x n vss sky130_fd_pr__res_high_po W=1 L=11
XC1a x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1b x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1c x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1d x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2a z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2b z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2c z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2d z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
.control"

# Open the p and n loops in turn and keep the least margin
set source [bench::read_text $env(SIGNOFF_NETLIST)]
set least {}
foreach {loop net input} {p gp p n gn n} {
    puts "cdta_stab: loop $loop, break at cdta_diff $net"
    lassign [bench::loop_margin $source $loop cdta_diff $net $input xdut.xdiff $fixture $folder] margin crossing gain
    puts [format "cdta_stab: loop %s, low-frequency gain %.1f dB, unity at %.3g Hz" $loop $gain $crossing]
    puts [format "pm_%s_deg = %.4g" $loop $margin]
    if {$least eq "" || $margin < $least} { set least $margin }
}
puts [format "pm_min_deg = %.4g" $least]

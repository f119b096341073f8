#!/usr/bin/env tclsh
# Regulated input loops of the CDTA alone

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools bench.tcl]
source [file join $root tools model.tcl]
set folder [bench::environment]

# Take the bias block and the output mirror as make netlists them
set blocks {}
foreach block {bias_cgm out_mirror} {
    set path [file join $root build xschem $block.spice]
    if {![file readable $path]} { bench::fail "no $path: run make netlists first" }
    lappend blocks ".include \"$path\""
}

# Load the CDTA with the filter's R, C1, C2 and wire loads. Bias it from
# bias_cgm at the corner, and let out_mirror's input diode set zc. The kit
# diode on ib_mux stands for in_mux's reference input.
set circuit "
[join $blocks \n]
.include \"[file join $root spice cdta.spice]\"
Xdut vdd vss en p n z zc x vref ib_diff_in ib_gm_in cdta
Xbias vdd vss en iref ib_diff ib_gm ib_mux ib_out vref bias_cgm
Xout vdd vss zc outp outn ib_out out_mirror
Vmeter_diff ib_diff ib_diff_in 0
Vmeter_gm ib_gm ib_gm_in 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Iref 0 iref dc 10u
Rref iref 0 10meg
Cref iref 0 1p
Xmux_ref ib_mux ib_mux vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
Vmid mid 0 {vdd/2}
XRload_p outp mid vss sky130_fd_pr__res_high_po W=1 L=5
Cload_p outp 0 1p
XRload_n outn mid vss sky130_fd_pr__res_high_po W=1 L=5
Cload_n outn 0 1p
XR x n vss sky130_fd_pr__res_high_po W=1 L=11
XC1a x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1b x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1c x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1d x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2a z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2b z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2c z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2d z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
"
foreach net {p n x z zc vref ib_diff ib_gm ib_mux ib_out} {
    append circuit "Cwire_$net $net vss 20f\n"
}

# Report the bias that the loops run at
set deck [file join $folder bias.sp]
set data [file join $folder bias.txt]
bench::write_text $deck "* cdta_stab bias point
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
$circuit
.control
set wr_singlescale
set wr_vecnames
op
let i_diff = i(vmeter_diff)
let i_gm = i(vmeter_gm)
let v_zc = v(zc)
let v_vref = v(vref)
wrdata $data i_diff i_gm v_zc v_vref
.endc
.end
"
bench::ngspice $deck [file join $folder bias.log] "the bias point"
if {[catch {model::read_row $data {i_diff i_gm v_zc v_vref}} bias]} { bench::fail $bias }
dict with bias {}
puts [format "cdta_stab: ib_diff %.3f uA, ib_gm %.3f uA, zc %.4f V, vref %.4f V" \
    [expr {$i_diff * 1e6}] [expr {$i_gm * 1e6}] $v_zc $v_vref]

# Open the p and n loops in turn and keep the least margin
set fixture "$circuit\n.control"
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

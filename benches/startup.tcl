#!/usr/bin/env tclsh
# Whole-filter start-up

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
namespace import bench::fail bench::read_text bench::write_text
set folder [bench::environment]

# Copy the top level with an ammeter between the bias block and the
# transconductor's bias input
set metered [bench::metered_top $root $folder ib_gm]

# Filter with the bench's sources and loads, bandpass selected, enable through a kit buffer
set loaded {
.subckt loaded supply en
Xdut supply 0 iin iref sel0 sel1 sel2 en_pin outp outn risquad_metered
Rsource iin 0 1meg
Csource iin 0 2p
Iref 0 iref dc 10u
Rref iref 0 10meg
Cref iref 0 1p
Xbuf_sel0 supply 0 0 supply supply sel0 sky130_fd_sc_hd__buf_2
Xbuf_sel1 0 0 0 supply supply sel1 sky130_fd_sc_hd__buf_2
Xbuf_sel2 0 0 0 supply supply sel2 sky130_fd_sc_hd__buf_2
Xbuf_en en 0 0 supply supply en_pin sky130_fd_sc_hd__buf_2
Emid mid 0 supply 0 0.5
XRload_p outp mid 0 sky130_fd_pr__res_high_po W=1 L=5
Cload_p outp 0 1p
XRload_n outn mid 0 sky130_fd_pr__res_high_po W=1 L=5
Cload_n outn 0 1p
.ends loaded
}

# Write one deck: each case beside a reference copy that current pulses out
# of the beta-multiplier's pfet mirror and cascode gates start by force, as the
# start-up kick does, because at slow the nfet cascodes are still off when
# the nfet gate alone is pulled up
proc deck {name cases step stop read} {
    global folder env loaded metered
    set text "* start-up, $name\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
    append text ".include \"$metered\"\n$loaded\n"
    set measures {}
    set names {}
    foreach {case supply enable kick} $cases {
        foreach copy [list $case ${case}_ref] {
            append text "V$copy supply_$copy 0 pwl($supply)\n"
            append text "X$copy supply_$copy $enable loaded\n"
            lappend measures "meas tran bias_$copy find i(v.x$copy.xdut.vmeter_ib_gm) at=$read"
            lappend measures "meas tran supply_$copy find i(v$copy) at=$read"
            lappend names bias_$copy supply_$copy
        }
        append text "Ikick_$case x${case}_ref.xdut.xbias.pg 0 pwl($kick)\n"
        append text "Ikick_cascode_$case x${case}_ref.xdut.xbias.pcb 0 pwl($kick)\n"
    }
    append text "Ven_edge en_edge 0 pwl(0 0 10u 0 10.001u {vdd})\n"
    append text ".control\ntran $step $stop 0 $step\n"

    # Keep the first case's waveforms before the measures, whose results
    # take the names of its supply nodes
    append text "let supply = v(supply_[lindex $cases 0])\nlet bias = i(v.x[lindex $cases 0].xdut.vmeter_ib_gm)\n"
    append text "[join $measures \n]\nprint [join $names] > [file join $folder currents_$name.txt]\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata [file join $folder wave_$name.txt] supply bias\n.endc\n.end\n"
    set path [file join $folder startup_$name.sp]
    write_text $path $text
    return $path
}

# Fast ramp and EN edge at 25 ns steps, slow ramp at 1 us steps
set short [deck short {
    fast "0 0 1u {vdd}" supply_fast "0 0 2u 0 2.1u 20u 4u 20u 4.1u 0"
    edge "0 {vdd}" en_edge "0 0 12u 0 12.1u 20u 14u 20u 14.1u 0"
} 25n 50u 50u]
set long [deck long {
    slow "0 0 1m {vdd}" supply_slow "0 0 1m 0 1.0001m 20u 1.003m 20u 1.0031m 0"
} 1u 1.1m 1.1m]
foreach {name path} [list short $short long $long] {
    puts "startup: running the $name cases"
    bench::ngspice $path [file join $folder startup_$name.log] "the $name cases"
}

# Gather the currents for the figures
set text ""
foreach name {short long} { append text [read_text [file join $folder currents_$name.txt]] }
write_text [file join $folder currents.txt] $text
if {[catch {exec tclsh [file join $root tools figures.tcl] startup $folder} figures]} { fail $figures }
puts $figures

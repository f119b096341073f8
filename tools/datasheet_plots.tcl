#!/usr/bin/env tclsh
# Datasheet plots from one signoff run

source [file join [file dirname [info script]] measure.tcl]

lassign $argv run out
if {$out eq ""} { puts stderr "usage: tclsh tools/datasheet_plots.tcl RUN_FOLDER PLOT_FOLDER"; exit 2 }
set spec [file join $run spec]
set work [file join $run datasheet_plots]
file mkdir $work $out
set corners {tt slow fast}
set colours {tt "#1f77b4" slow "#2ca02c" fast "#d62728"}

proc data_file {name rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    foreach row $rows { puts $handle [join $row] }
    close $handle
    return $path
}

proc gnuplot {name lines} {
    global work
    set path [file join $work $name.gp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec gnuplot $path} message]} {
        puts stderr "datasheet_plots: gnuplot failed on $name: $message"
        exit 1
    }
}

if {[catch {
    # Five responses, three corners each
    set panels {}
    foreach {index name} {0 lowpass 1 bandpass 2 highpass 3 bandstop 4 allpass} {
        set curves {}
        foreach corner $corners {
            set data [measure::read_case [file join $spec func $corner case$index]]
            set rows {}
            foreach f [dict get $data freq] magnitude [dict get $data mag_p] {
                lappend rows [list $f [measure::db [expr {max($magnitude, 1e-12)}]]]
            }
            set path [data_file ${name}_$corner.dat $rows]
            lappend curves "'$path' using 1:2 with lines lw 2 lc rgb '[dict get $colours $corner]' title '$corner'"
        }
        lappend panels "set title '$name'" "plot [join $curves {, }]"
    }
    gnuplot responses [concat [list \
        "set terminal pngcairo size 1000,620 font ',9'" \
        "set output '[file join $out responses_corners.png]'" \
        "set multiplot layout 2,3 title 'OUTP/Iin at tt, slow and fast (extracted CDTA core, other blocks schematic)'" \
        "set logscale x" "set xrange \[1e4:2e7\]" "set yrange \[-60:10\]" "set grid" \
        "set format x '10^{%L}'" "set xlabel 'Hz'" "set ylabel 'dB'" "set key bottom left"] $panels [list "unset multiplot"]]

    # Output noise density
    set curves {}
    foreach corner $corners {
        set table [measure::read_table [file join $spec noise $corner noise.txt]]
        set rows {}
        foreach f [measure::column $table frequency] density [measure::column $table density] {
            lappend rows [list $f [expr {$density * 1e12}]]
        }
        set path [data_file noise_$corner.dat $rows]
        lappend curves "'$path' using 1:2 with lines lw 2 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    gnuplot noise [list \
        "set terminal pngcairo size 700,420 font ',9'" \
        "set output '[file join $out noise.png]'" \
        "set title 'OUTP noise current density, bandpass (extracted CDTA core, other blocks schematic)'" \
        "set logscale xy" "set xrange \[1e4:2e7\]" "set grid" "set format x '10^{%L}'" \
        "set xlabel 'Hz'" "set ylabel 'pA/√Hz'" "set key top right" \
        "plot [join $curves {, }]"]

    # Start-up of the bias on a 1 us supply ramp, each corner
    set curves {}
    foreach corner $corners {
        set table [measure::read_table [file join $spec startup $corner wave_short.txt]]
        set rows {}
        foreach t [measure::column $table time] supply [measure::column $table supply] bias [measure::column $table bias] {
            if {$t > 10e-6} break
            lappend rows [list [expr {$t * 1e6}] $supply [expr {$bias * 1e6}]]
        }
        set path [data_file startup_$corner.dat $rows]
        lappend curves "'$path' using 1:3 axes x1y1 with lines lw 2 lc rgb '[dict get $colours $corner]' title '$corner, bias'" \
            "'$path' using 1:2 axes x1y2 with lines lw 1 dt 2 lc rgb '[dict get $colours $corner]' title '$corner, vdd'"
    }
    gnuplot startup [list \
        "set terminal pngcairo size 700,420 font ',9'" \
        "set output '[file join $out startup.png]'" \
        "set title 'Transconductor bias current on a 1 us supply ramp (extracted CDTA core, other blocks schematic)'" \
        "set grid" "set xlabel 'us'" "set ylabel 'bias current (uA)'" "set y2label 'vdd (V)'" "set y2tics" "set ytics nomirror" \
        "set key bottom right" \
        "plot [join $curves {, }]"]
} message]} {
    puts stderr "datasheet_plots: $message"
    exit 1
}
puts "datasheet_plots: wrote responses_corners.png, noise.png and startup.png in $out"

#!/usr/bin/env tclsh
# Response table and plot

source [file join [file dirname [info script]] measure.tcl]

lassign $argv folder picture
if {$picture eq ""} { puts stderr "usage: report.tcl RUN_FOLDER OUT.png"; exit 2 }

set functions {0 lowpass 1 bandpass 2 highpass 3 bandstop 4 allpass}

# Find f0 from the bandpass case
set bandpass [measure::read_case [file join $folder case1]]
set result [measure::bandpass [dict get $bandpass freq] [dict get $bandpass mag_p]]
set f0 [dict get $result f0]
puts [format "f0 %.4f MHz, Q %.3f (bandpass peak of this run)" [expr {$f0 / 1e6}] [dict get $result q]]
puts ""
puts [format "%-9s %10s %10s %10s %10s" function "10 kHz" "f0/10" f0 "10 f0"]

# Tabulate OUTP over Iin in dB
set plot_lines {}
foreach {index name} $functions {
    set data [measure::read_case [file join $folder case$index]]
    set freqs [dict get $data freq]
    set gains [lmap value [dict get $data mag_p] {measure::db [expr {max($value, 1e-12)}]}]
    set row {}
    foreach frequency [list 10e3 [expr {$f0 / 10}] $f0 [expr {10 * $f0}]] {
        lappend row [format %10.2f [measure::at $freqs $gains $frequency]]
    }
    puts [format "%-9s %s" $name [join $row " "]]
    set path [file join $folder plot_$name.dat]
    set handle [open $path w]
    foreach f $freqs gain $gains { puts $handle "$f $gain" }
    close $handle
    lappend plot_lines "'$path' using 1:2 with lines lw 2 title '$name'"
}

# Plot the five responses
set script [file join $folder responses.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 800,500 font ',10'"
puts $handle "set output '$picture'"
puts $handle "set logscale x"
puts $handle "set xrange \[1e3:1e8\]"
puts $handle "set yrange \[-60:10\]"
puts $handle "set grid"
puts $handle "set xlabel 'frequency (Hz)'"
puts $handle "set format x '10^{%L}'"
puts $handle "set ylabel 'OUTP / Iin (dB)'"
puts $handle "set title 'risquad at typical, extracted CDTA core, other blocks schematic'"
puts $handle "set key bottom left"
puts $handle "plot [join $plot_lines {, }]"
close $handle
if {[catch {exec gnuplot $script} message]} {
    puts stderr "report: gnuplot failed: $message"
    exit 1
}
puts ""
puts "report: wrote $picture"

#!/usr/bin/env tclsh
# Long records of the real-number model at each corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools model.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/model_records.tcl FOLDER CORNER..., with FOLDER/CORNER from signoff sim ... model --corner CORNER --out FOLDER/CORNER"
    exit 2
}
set base [lindex $argv 0]
set corners [lrange $argv 1 end]
set functions {0 lowpass 1 bandpass 2 highpass 3 bandstop 4 allpass 5 mute 6 mute 7 mute}
set lines {}
set misses 0

proc report {line} {
    global lines
    puts $line
    lappend lines $line
}

foreach corner $corners {
    set svh [file join $base $corner spec model $corner model_params.svh]
    if {![file readable $svh]} { puts stderr "model_records: no $svh, run the model bench at $corner first"; exit 1 }
    set folder [file join $base records $corner]
    file mkdir $folder
    file copy -force $svh [file join $folder model_params.svh]
    set svh [file join $folder model_params.svh]

    # Bandpass f0 and Q on a fine grid
    set response [model::response $root $svh 1 [model::grid 0.8e6 5e6 200]]
    set bandpass [measure::bandpass [dict get $response frequency] [dict get $response mag_p]]
    set f0 [dict get $bandpass f0]
    report [format "%s: model bandpass f0 %.4f MHz, Q %.3f" $corner [expr {$f0 / 1e6}] [dict get $bandpass q]]

    # Every code and EN low from 10 kHz to 20 MHz, held to the shapes of the func bench
    set freqs [lsort -real -unique [concat [model::grid 1e4 2e7 20] [list 2e7 $f0 [expr {$f0 / 10.0}] [expr {$f0 * 10.0}] [expr {$f0 * 10.5}]]]]
    foreach {code function} [concat $functions {8 mute}] {
        if {$code == 8} {
            set options {+en=0 +periods=1}
            set label "EN low"
        } else {
            set options {+periods=1}
            set label [format %03b $code]
        }
        puts "model_records: $corner, $label $function"
        set data [model::response $root $svh [expr {$code == 8 ? 1 : $code}] $freqs $options]
        dict set data freq [dict get $data frequency]
        set found [measure::shape_misses $function $data $f0]
        set gains [lmap frequency {1e4 2e7} {measure::at $freqs [dict get $data mag_p] $frequency}]
        set at_f0 [measure::at $freqs [dict get $data mag_p] $f0]
        set summary [format "|H| %s at 10 kHz, %s at f0, %s at 20 MHz" \
            {*}[lmap value [list [lindex $gains 0] $at_f0 [lindex $gains 1]] {expr {$value > 0 ? [format "%.2f dB" [measure::db $value]] : "none"}}]]
        if {$found eq {}} {
            report "$corner: $label $function ok, $summary"
        } else {
            incr misses
            report "$corner: $label $function MISSED ([join $found {; }]), $summary"
        }
    }

    # A 1 ms bandpass record of a 10 uA tone at f0
    puts "model_records: $corner, 1 ms bandpass tone"
    set wave [file join $folder tone.txt]
    model::response $root $svh 1 [list $f0] [list +amplitude=10e-6 +settle_ns=0 +periods=[expr {int(1e-3 * $f0)}] +wave=$wave +sample_ns=10]
    set handle [open $wave]
    set times {}
    set values {}
    foreach line [split [string trim [read $handle]] \n] {
        lassign $line time outp
        lappend times $time
        lappend values $outp
    }
    close $handle
    set amplitudes {}
    foreach start {1e-4 2e-4 3e-4 4e-4 5e-4 6e-4 7e-4 8e-4 9e-4} {
        set first [lsearch -bisect -real $times $start]
        set last [lsearch -bisect -real $times [expr {$start + 1e-4}]]
        lappend amplitudes [lindex [measure::harmonics [lrange $times $first $last] [lrange $values $first $last] $f0 1] 0]
    }
    set low [tcl::mathfunc::min {*}$amplitudes]
    set high [tcl::mathfunc::max {*}$amplitudes]
    set first [lsearch -bisect -real $times 9e-4]
    set thd [measure::thd [lrange $times $first end] [lrange $values $first end] $f0 5]
    report [format "%s: 1 ms tone at f0, 10 uA peak: OUTP %.3f to %.3f uA over nine 100 us windows, THD to harmonic 5 %.2g %%" \
        $corner [expr {$low * 1e6}] [expr {$high * 1e6}] $thd]
}

set handle [open [file join $base records.txt] w]
puts $handle [join $lines \n]
close $handle
report "model_records: [expr {$misses == 0 ? "every case held its shape" : "$misses cases missed their shape"}]"

#!/usr/bin/env tclsh
# Ideal biquad responses

set pi [expr {acos(-1)}]
set f0 2e6
set folder [file dirname [info script]]

# Numerator of each function over D = s^2 + s w0/Q + w0^2, as {a2 a1 a0} in w0 units
set numerators {
    lowpass  {0 0 1}
    bandpass {0 Q1 0}
    highpass {1 0 0}
    bandstop {1 0 1}
    allpass  {1 -Q1 1}
}

proc response {numerator q f f0} {
    set x [expr {$f / $f0}]
    lassign $numerator a2 a1 a0
    if {$a1 eq "Q1"} { set a1 [expr {1.0 / $q}] }
    if {$a1 eq "-Q1"} { set a1 [expr {-1.0 / $q}] }
    # s = j x in w0 units
    set nr [expr {$a0 - $a2 * $x * $x}]
    set ni [expr {$a1 * $x}]
    set dr [expr {1.0 - $x * $x}]
    set di [expr {$x / $q}]
    set norm [expr {$dr * $dr + $di * $di}]
    return [list [expr {($nr * $dr + $ni * $di) / $norm}] [expr {($ni * $dr - $nr * $di) / $norm}]]
}

foreach q {0.8 1 1.25} {
    foreach {function numerator} $numerators {
        set path [file join $folder ideal_${function}_q$q.txt]
        set out [open $path w]
        puts $out "# Written by tests/cases/make_ideal.tcl, do not edit"
        puts $out " frequency mag_p ph_p mag_n ph_n"
        set unwrapped_p ""
        set unwrapped_n ""
        for {set i 0} {$i <= 200} {incr i} {
            set f [expr {1e3 * pow(10, $i / 40.0)}]
            lassign [response $numerator $q $f $f0] re im
            set magnitude [expr {hypot($re, $im)}]
            set phase_p [expr {atan2($im, $re)}]
            set phase_n [expr {atan2(-$im, -$re)}]
            # Unwrap as ngspice's cph does
            foreach side {p n} {
                set phase [set phase_$side]
                set last [set unwrapped_$side]
                if {$last ne ""} {
                    while {$phase - $last > $pi} { set phase [expr {$phase - 2 * $pi}] }
                    while {$phase - $last < -$pi} { set phase [expr {$phase + 2 * $pi}] }
                }
                set unwrapped_$side $phase
            }
            puts $out [format " %.8e %.8e %.8e %.8e %.8e" $f $magnitude $unwrapped_p $magnitude $unwrapped_n]
        }
        close $out
    }
}
puts "make_ideal: wrote [expr {3 * [llength $numerators] / 2}] files in $folder"

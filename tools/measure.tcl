# Bench measurements

namespace eval measure {
    variable pi [expr {acos(-1)}]
}

# Fail on missing, short or garbled data, so that a bench that can't be judged never reads zero
proc measure::fail {message} {
    return -code error "measure: $message"
}

# A plain finite number, as ngspice and Icarus print one
proc measure::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

# Read a wrdata table with a header line of vector names
proc measure::read_table {path} {
    if {![file readable $path]} { fail "no data file $path" }
    set handle [open $path]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $handle]] \n] {^\s*#}]
    close $handle
    if {[llength $lines] < 3} { fail "$path holds fewer than two data rows" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} { fail "$path: a row of [llength $values] values under [llength $names] names" }
        foreach value $values {
            if {![finite $value]} {
                fail "$path: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    return [dict create names $names rows $rows path $path]
}

proc measure::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} { fail "[dict get $table path] has no column $name" }
    set values {}
    foreach row [dict get $table rows] { lappend values [lindex $row $index] }
    return $values
}

proc measure::db {magnitude} {
    if {$magnitude <= 0} { fail "magnitude $magnitude has no dB value" }
    return [expr {20.0 * log10($magnitude)}]
}

proc measure::increasing {values} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values [expr {$i - 1}]]} { fail "the sweep does not increase at point $i" }
    }
}

# Linear interpolation in log frequency
proc measure::at {freqs values frequency} {
    increasing $freqs
    set last [expr {[llength $freqs] - 1}]
    if {$frequency < [lindex $freqs 0] || $frequency > [lindex $freqs $last]} {
        fail "[format %g $frequency] Hz lies outside the sweep"
    }
    for {set i 1} {$i <= $last} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f1 >= $frequency} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {$v0 + $share * ($v1 - $v0)}]
        }
    }
}

# Peak of a magnitude, refined by a parabola in dB over log frequency
proc measure::peak {freqs magnitudes} {
    increasing $freqs
    set best 0
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        if {[lindex $magnitudes $i] > [lindex $magnitudes $best]} { set best $i }
    }
    if {$best == 0 || $best == [llength $magnitudes] - 1} { fail "the peak lies at the end of the sweep" }
    set x {}
    set y {}
    foreach i [list [expr {$best - 1}] $best [expr {$best + 1}]] {
        lappend x [expr {log10([lindex $freqs $i])}]
        lappend y [db [lindex $magnitudes $i]]
    }
    lassign $x x0 x1 x2
    lassign $y y0 y1 y2
    set denominator [expr {($x0 - $x1) * ($x0 - $x2) * ($x1 - $x2)}]
    set a [expr {($x2 * ($y1 - $y0) + $x1 * ($y0 - $y2) + $x0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($x2 * $x2 * ($y0 - $y1) + $x1 * $x1 * ($y2 - $y0) + $x0 * $x0 * ($y1 - $y2)) / $denominator}]
    set c [expr {$y1 - $a * $x1 * $x1 - $b * $x1}]
    set top [expr {-$b / (2.0 * $a)}]
    return [list [expr {pow(10, $top)}] [expr {pow(10, ($a * $top * $top + $b * $top + $c) / 20.0)}]]
}

# Frequency where a magnitude crosses a level, searching from an index in a direction
proc measure::crossing {freqs magnitudes level start step} {
    set i $start
    while {$i + $step >= 0 && $i + $step < [llength $freqs]} {
        set next [expr {$i + $step}]
        set m0 [lindex $magnitudes $i]
        set m1 [lindex $magnitudes $next]
        if {($m0 - $level) * ($m1 - $level) <= 0 && $m0 != $m1} {
            set f0 [lindex $freqs $i]
            set f1 [lindex $freqs $next]
            set share [expr {([db $level] - [db $m0]) / ([db $m1] - [db $m0])}]
            return [expr {$f0 * pow($f1 / $f0, $share)}]
        }
        set i $next
    }
    fail "the response never crosses [format %g $level]"
}

# Bandpass centre frequency and Q from the -3 dB points
proc measure::bandpass {freqs magnitudes} {
    lassign [peak $freqs $magnitudes] f0 top
    set index [lsearch -exact $magnitudes [tcl::mathfunc::max {*}$magnitudes]]
    set level [expr {$top / sqrt(2.0)}]
    set low [crossing $freqs $magnitudes $level $index -1]
    set high [crossing $freqs $magnitudes $level $index 1]
    return [dict create f0 $f0 peak $top low $low high $high q [expr {$f0 / ($high - $low)}]]
}

# Notch depth: passband at a reference frequency over the response at f0
proc measure::notch_depth {freqs magnitudes reference f0} {
    return [expr {[db [at $freqs $magnitudes $reference]] - [db [at $freqs $magnitudes $f0]]}]
}

# Harmonic amplitudes by correlation over whole periods of a uniform record
proc measure::harmonics {times values frequency count} {
    variable pi
    set samples [llength $times]
    if {$samples != [llength $values] || $samples < 16} { fail "a record of $samples samples" }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($samples - 1)}]
    set periods [expr {($samples - 1) * $step * $frequency}]
    set whole [expr {int(floor($periods + 1e-6))}]
    if {$whole < 1} { fail "the record holds less than one period" }
    set used [expr {int(round($whole / ($frequency * $step)))}]
    if {$used * 16 < $whole * $count * 2} { fail "too few samples a period for harmonic $count" }
    set amplitudes {}
    for {set k 1} {$k <= $count} {incr k} {
        set re 0.0
        set im 0.0
        for {set i 0} {$i < $used} {incr i} {
            set phase [expr {2.0 * $pi * $k * $frequency * $i * $step}]
            set value [lindex $values $i]
            set re [expr {$re + $value * cos($phase)}]
            set im [expr {$im + $value * sin($phase)}]
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $used}]
    }
    return $amplitudes
}

# THD in percent from harmonics 2 to last
proc measure::thd {times values frequency {last 9}} {
    set amplitudes [harmonics $times $values $frequency $last]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} { fail "no fundamental" }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] { set sum [expr {$sum + $amplitude * $amplitude}] }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# Complex helpers, each number a {re im} pair
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} { fail "division by zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc measure::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Loop gain from double injection (Middlebrook): T = (Tv Ti - 1) / (Tv + Ti + 2)
proc measure::middlebrook {tv ti} {
    return [cdiv [cadd [cmul $tv $ti] {-1 0}] [cadd [cadd $tv $ti] {2 0}]]
}

# Phase margin at the first unity-gain crossing of a loop gain that is positive at low frequency
proc measure::phase_margin {freqs loop} {
    variable pi
    increasing $freqs
    lassign [lindex $loop 0] re im
    if {hypot($re, $im) <= 1} { fail "the loop gain is below one at the lowest frequency" }
    if {$re <= 0} { fail "the loop gain is not positive at the lowest frequency, so the feedback is not negative" }
    set previous [expr {atan2($im, $re)}]
    set phases [list $previous]
    set unwrapped $previous
    foreach value [lrange $loop 1 end] {
        lassign $value re im
        set phase [expr {atan2($im, $re)}]
        set delta [expr {$phase - $previous}]
        while {$delta > $pi} { set delta [expr {$delta - 2 * $pi}] }
        while {$delta < -$pi} { set delta [expr {$delta + 2 * $pi}] }
        set unwrapped [expr {$unwrapped + $delta}]
        set previous $phase
        lappend phases $unwrapped
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        lassign [lindex $loop [expr {$i - 1}]] r0 i0
        lassign [lindex $loop $i] r1 i1
        set m0 [expr {hypot($r0, $i0)}]
        set m1 [expr {hypot($r1, $i1)}]
        if {$m0 >= 1 && $m1 < 1} {
            set share [expr {log($m0) / log($m0 / $m1)}]
            set phase [expr {[lindex $phases [expr {$i - 1}]] + $share * ([lindex $phases $i] - [lindex $phases [expr {$i - 1}]])}]
            set f0 [lindex $freqs [expr {$i - 1}]]
            set f1 [lindex $freqs $i]
            return [list [expr {180.0 + $phase * 180.0 / $pi}] [expr {$f0 * pow($f1 / $f0, $share)}]]
        }
    }
    fail "the loop gain never falls through one"
}

# Largest value of a column over a frequency range, ends included
proc measure::largest {freqs values low high} {
    set best ""
    foreach f $freqs v $values {
        if {$f >= $low * 0.999999 && $f <= $high * 1.000001} {
            if {$best eq "" || $v > $best} { set best $v }
        }
    }
    if {$best eq ""} { fail "no point between [format %g $low] and [format %g $high] Hz" }
    return $best
}

# Peaks of a record above and below its mean, both as positive numbers
proc measure::peaks {values} {
    if {[llength $values] < 2} { fail "a record of [llength $values] values" }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} { fail "'$value' is not a number" }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set sorted [lsort -real $values]
    return [list [expr {[lindex $sorted end] - $mean}] [expr {$mean - [lindex $sorted 0]}]]
}

# Worst of several ratios, taken as the one farthest from one
proc measure::worst_ratio {ratios} {
    if {[llength $ratios] == 0} { fail "no ratios" }
    set worst [lindex $ratios 0]
    foreach ratio $ratios {
        if {abs($ratio - 1.0) > abs($worst - 1.0)} { set worst $ratio }
    }
    return $worst
}

# Trapezoid integral of a density squared, as an rms value
proc measure::rms_integral {freqs densities low high} {
    increasing $freqs
    if {$low < [lindex $freqs 0] * 0.999999 || $high > [lindex $freqs end] * 1.000001} { fail "the band lies outside the sweep" }
    set sum 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f0 [lindex $freqs [expr {$i - 1}]]
        set f1 [lindex $freqs $i]
        if {$f1 <= $low || $f0 >= $high} continue
        set d0 [lindex $densities [expr {$i - 1}]]
        set d1 [lindex $densities $i]
        set a [expr {max($f0, $low)}]
        set b [expr {min($f1, $high)}]
        set da [expr {$d0 + ($d1 - $d0) * ($a - $f0) / ($f1 - $f0)}]
        set db [expr {$d0 + ($d1 - $d0) * ($b - $f0) / ($f1 - $f0)}]
        set sum [expr {$sum + 0.5 * ($da * $da + $db * $db) * ($b - $a)}]
    }
    return [expr {sqrt($sum)}]
}

# Shape of one select code, from OUTP and OUTN over Iin; returns the criteria missed
proc measure::shape_misses {function data f0} {
    variable pi
    foreach key {freq mag_p ph_p mag_n ph_n} {
        if {![dict exists $data $key]} { fail "the $function data has no $key" }
        set $key [dict get $data $key]
    }
    set misses {}
    set dbp [lmap value $mag_p {db [expr {max($value, 1e-30)}]}]
    set dbn [lmap value $mag_n {db [expr {max($value, 1e-30)}]}]
    set degp [lmap value $ph_p {expr {$value * 180.0 / $pi}}]
    set degn [lmap value $ph_n {expr {$value * 180.0 / $pi}}]
    set low 10e3
    set high [expr {10.0 * $f0}]

    # Check a gain window at one frequency
    set within {{name frequency lower upper} {
        upvar freq freq dbp dbp misses misses
        set gain [measure::at $freq $dbp $frequency]
        if {$gain < $lower || $gain > $upper} {
            lappend misses [format "%s %.4g dB at %.4g Hz" $name $gain $frequency]
        }
    }}

    # Check OUTN against -OUTP at one passband frequency
    set complementary {{frequency} {
        upvar freq freq dbp dbp dbn dbn degp degp degn degn misses misses
        set ratio [expr {[measure::at $freq $dbn $frequency] - [measure::at $freq $dbp $frequency]}]
        set turn [expr {[measure::at $freq $degn $frequency] - [measure::at $freq $degp $frequency]}]
        set turn [expr {fmod(fmod($turn, 360.0) + 360.0, 360.0)}]
        if {abs($ratio) > 1.0} { lappend misses [format "OUTN/OUTP %.3g dB at %.4g Hz" $ratio $frequency] }
        if {abs($turn - 180.0) > 10.0} { lappend misses [format "OUTN/OUTP phase %.4g deg at %.4g Hz" $turn $frequency] }
    }}

    # Check the sign of OUTP where the ideal phase lies within 6 deg of zero.
    # Highpass is left out because its reference at 10 f0 carries the lag of
    # every mirror, and swapped pins show in the other functions.
    set positive {{frequency} {
        upvar freq freq degp degp misses misses
        set sign [expr {fmod(fmod([measure::at $freq $degp $frequency], 360.0) + 540.0, 360.0) - 180.0}]
        if {abs($sign) > 90.0} { lappend misses [format "OUTP phase %.4g deg at %.4g Hz" $sign $frequency] }
    }}

    switch -- $function {
        lowpass {
            apply $within passband $low -1 1
            apply $within stopband $high -1e9 -30
            apply $complementary $low
            apply $positive $low
        }
        bandpass {
            apply $within peak $f0 -1 1
            apply $within low-skirt $low -1e9 -20
            apply $within high-skirt $high -1e9 -15
            apply $complementary $f0
            apply $positive $f0
        }
        highpass {
            apply $within passband $high -1 1
            apply $within stopband [expr {$f0 / 10.0}] -1e9 -30
            apply $complementary $high
        }
        bandstop {
            apply $within passband $low -1 1
            apply $within notch $f0 -1e9 -20
            apply $complementary $low
            apply $positive $low
        }
        allpass {
            foreach f $freq gain $dbp {
                if {$f >= $low * 0.999999 && $f <= $high * 1.000001 && abs($gain) > 1.0} {
                    lappend misses [format "flat %.4g dB at %.4g Hz" $gain $f]
                    break
                }
            }
            set change [expr {[measure::at $freq $degp $f0] - [measure::at $freq $degp $low]}]
            if {abs($change + 180.0) > 20.0} { lappend misses [format "phase change %.4g deg to f0" $change] }
            apply $complementary $low
            apply $positive $low
        }
        mute {
            foreach f $freq gp $dbp gn $dbn {
                if {$f >= $low * 0.999999 && $f <= $high * 1.000001 && max($gp, $gn) > -40.0} {
                    lappend misses [format "leak %.4g dB at %.4g Hz" [expr {max($gp, $gn)}] $f]
                    break
                }
            }
        }
        default { fail "no shape for '$function'" }
    }
    return $misses
}

# Read one case written by the func bench
proc measure::read_case {path} {
    set table [read_table $path]
    set data [dict create]
    foreach {key name} {freq frequency mag_p mag_p ph_p ph_p mag_n mag_n ph_n ph_n} {
        dict set data $key [column $table $name]
    }
    return $data
}

# Judged checks and unknown outputs from the reset testbench's log. Each line's
# count must match its own output bits and the result line must match their
# sum, so a cut or garbled log fails rather than reading zero.
proc measure::reset_result {text} {
    set checks 0
    set unknown 0
    set unjudged 0
    set results {}
    set pattern {^%s ([^:]+): en [01xz] sel [01xz]{3} outputs ([01xz]{11}), (\d+) unknown%s$}
    foreach line [split $text \n] {
        switch -glob -- $line {
            "check *" {
                if {![regexp [format $pattern check {}] $line -> label bits count]} { fail "garbled check line: $line" }
                scan $count %d count
                if {[regexp -all {[xz]} $bits] != $count} { fail "check $label counts $count unknown outputs in $bits" }
                incr checks
                incr unknown $count
            }
            "info *" {
                if {![regexp [format $pattern info {, not judged}] $line -> label bits count]} { fail "garbled info line: $line" }
                scan $count %d count
                if {[regexp -all {[xz]} $bits] != $count} { fail "$label counts $count unknown outputs in $bits" }
                incr unjudged $count
            }
            "result*" {
                if {![regexp {^result: (\d+) checks, (\d+) unknown outputs$} $line -> stated_checks stated_unknown]} {
                    fail "garbled result line: $line"
                }
                lappend results [scan $stated_checks %d] [scan $stated_unknown %d]
            }
        }
    }
    if {[llength $results] == 0} { fail "no result line" }
    if {[llength $results] > 2} { fail "more than one result line" }
    lassign $results stated_checks stated_unknown
    if {$checks == 0} { fail "no check lines" }
    if {$stated_checks != $checks || $stated_unknown != $unknown} {
        fail "result of $stated_checks checks and $stated_unknown unknown outputs, but the lines give $checks and $unknown"
    }
    return [dict create checks $checks unknown $unknown unjudged $unjudged]
}

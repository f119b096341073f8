#!/usr/bin/env tclsh
# Measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch
set pi [expr {acos(-1)}]
set passed 0
set failed 0
set misses {}

# Run one check; body returns true to pass
proc check {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} result]} {
        puts "FAIL $name: $result"
        incr failed
    } elseif {$result} {
        puts "pass $name"
        incr passed
    } else {
        puts "FAIL $name"
        incr failed
    }
}

# Expect an error whose text matches a pattern
proc refuses {pattern body} {
    if {[catch {uplevel 1 $body} message]} {
        return [string match $pattern $message]
    }
    return 0
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc ideal {function q} {
    global cases
    return [measure::read_case [file join $cases ideal_${function}_q$q.txt]]
}

# Scale OUTP and OUTN of a case
proc scaled {data factor_p factor_n} {
    dict set data mag_p [lmap value [dict get $data mag_p] {expr {$value * $factor_p}}]
    dict set data mag_n [lmap value [dict get $data mag_n] {expr {$value * $factor_n}}]
    return $data
}

proc shifted {data side degrees} {
    global pi
    dict set data ph_$side [lmap value [dict get $data ph_$side] {expr {$value + $degrees * $pi / 180.0}}]
    return $data
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

puts "shapes of ideal responses"
foreach q {0.8 1 1.25} {
    set f0 [dict get [measure::bandpass [dict get [ideal bandpass $q] freq] [dict get [ideal bandpass $q] mag_p]] f0]
    foreach function {lowpass bandpass highpass bandstop allpass} {
        check "ideal $function at Q $q passes" {
            expr {[measure::shape_misses $function [ideal $function $q] $f0] eq {}}
        }
    }
}

puts "shapes that must miss"
set f0 2e6
check "lowpass at half gain misses" {
    expr {[measure::shape_misses lowpass [scaled [ideal lowpass 1] 0.5 0.5] $f0] ne {}}
}
check "bandpass at twice the gain misses" {
    expr {[measure::shape_misses bandpass [scaled [ideal bandpass 1] 2.0 2.0] $f0] ne {}}
}
check "OUTN with the sign of OUTP misses" {
    expr {[measure::shape_misses highpass [shifted [ideal highpass 1] n 180] $f0] ne {}}
}
check "dead OUTN misses" {
    expr {[measure::shape_misses bandstop [scaled [ideal bandstop 1] 1.0 1e-3] $f0] ne {}}
}
foreach function {lowpass bandpass bandstop allpass} {
    check "swapped output pins miss in $function" {
        expr {[measure::shape_misses $function [shifted [shifted [ideal $function 1] p 180] n 180] $f0] ne {}}
    }
}
check "highpass with 60 deg of lag on both outputs passes" {
    expr {[measure::shape_misses highpass [shifted [shifted [ideal highpass 1] p -60] n -60] $f0] eq {}}
}
check "OUTN lagging OUTP by 15 deg misses" {
    expr {[measure::shape_misses lowpass [shifted [ideal lowpass 1] n -15] $f0] ne {}}
}
check "lowpass judged with a wrong f0 misses" {
    expr {[measure::shape_misses lowpass [ideal lowpass 1] 200e3] ne {}}
}
check "bandstop with a shallow notch misses" {
    set data [ideal bandpass 1]
    set stop [ideal bandstop 1]
    dict set stop mag_p [lmap b [dict get $data mag_p] s [dict get $stop mag_p] {expr {hypot($s, 0.2 * $b)}}]
    expr {[measure::shape_misses bandstop $stop $f0] ne {}}
}
check "highpass shape given to lowpass misses" {
    expr {[measure::shape_misses lowpass [ideal highpass 1] $f0] ne {}}
}
check "mute with a -30 dB leak misses" {
    expr {[measure::shape_misses mute [scaled [ideal bandpass 1] 0.0316 0.0316] $f0] ne {}}
}
check "mute at -60 dB passes" {
    expr {[measure::shape_misses mute [scaled [ideal bandpass 1] 0.001 0.001] $f0] eq {}}
}

puts "all-pass phase near the wrap"
foreach lag {-179 -181} {
    check "all-pass with $lag deg at f0 passes" {
        set data [ideal allpass 1]
        set freqs [dict get $data freq]
        set extra [expr {$lag + 180.0}]
        set phases {}
        foreach f $freqs phase [dict get $data ph_p] {
            lappend phases [expr {$phase + $extra * $pi / 180.0 * min($f / $f0, 1.0)}]
        }
        dict set data ph_p $phases
        dict set data ph_n [lmap phase $phases {expr {$phase + $pi}}]
        expr {[measure::shape_misses allpass $data $f0] eq {}}
    }
}
check "all-pass with -150 deg at f0 misses" {
    set data [ideal allpass 1]
    set phases {}
    foreach f [dict get $data freq] phase [dict get $data ph_p] {
        lappend phases [expr {$phase + 30.0 * $pi / 180.0 * min($f / $f0, 1.0)}]
    }
    dict set data ph_p $phases
    expr {[measure::shape_misses allpass $data $f0] ne {}}
}

puts "bandpass centre and Q"
foreach q {0.8 1 1.25} {
    check "ideal bandpass Q $q" {
        set data [ideal bandpass $q]
        set result [measure::bandpass [dict get $data freq] [dict get $data mag_p]]
        expr {[near [dict get $result f0] 2e6 2e3] && [near [dict get $result q] $q [expr {0.005 * $q}]]}
    }
}
check "bandpass peak with the sweep reversed is refused" {
    set data [ideal bandpass 1]
    refuses {*does not increase*} { measure::bandpass [lreverse [dict get $data freq]] [lreverse [dict get $data mag_p]] }
}
check "notch depth of a 1% residual is 40 dB" {
    set freqs {10e3}
    set magnitudes {1.0}
    for {set i 0} {$i <= 3000} {incr i} {
        set f [expr {1e6 + $i * 1e3}]
        set x [expr {$f / 2e6}]
        set nr [expr {1.0 - $x * $x}]
        set ni [expr {0.01 * $x}]
        set dr [expr {1.0 - $x * $x}]
        set di $x
        lappend freqs $f
        lappend magnitudes [expr {hypot($nr, $ni) / hypot($dr, $di)}]
    }
    near [measure::notch_depth $freqs $magnitudes 10e3 2e6] 40.0 0.05
}

puts "distortion"
proc record {parts} {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i < 2000} {incr i} {
        set t [expr {$i * 5e-9}]
        set v 0.3
        foreach {k amplitude} $parts { set v [expr {$v + $amplitude * sin(2 * $pi * $k * 1e6 * $t + 0.1 * $k)}] }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}
check "THD of 1% third harmonic" {
    lassign [record {1 1.0 3 0.01}] times values
    near [measure::thd $times $values 1e6] 1.0 0.01
}
check "THD of 0.5% second and 0.2% ninth" {
    lassign [record {1 2.0 2 0.01 9 0.004}] times values
    near [measure::thd $times $values 1e6] [expr {100 * hypot(0.005, 0.002)}] 0.01
}
check "THD of a clean sine is zero" {
    lassign [record {1 1.0}] times values
    expr {[measure::thd $times $values 1e6] < 1e-6}
}
check "THD of a record shorter than a period is refused" {
    lassign [record {1 1.0}] times values
    refuses {*less than one period*} { measure::thd [lrange $times 0 100] [lrange $values 0 100] 1e6 }
}

puts "loop gain"
proc two_pole {gain pole1 pole2 freqs} {
    set loop {}
    foreach f $freqs {
        set denominator [measure::cmul [list 1.0 [expr {$f / $pole1}]] [list 1.0 [expr {$f / $pole2}]]]
        lappend loop [measure::cdiv [list $gain 0.0] $denominator]
    }
    return $loop
}
set sweep {}
for {set i 0} {$i <= 600} {incr i} { lappend sweep [expr {1e3 * pow(10, $i / 100.0)}] }
check "two-pole loop phase margin" {
    # gain 1000, poles 10 kHz and 10 MHz: unity near 7.86 MHz, margin about 51.9 deg
    lassign [measure::phase_margin $sweep [two_pole 1000.0 1e4 1e7 $sweep]] margin crossing
    set w [expr {$crossing}]
    set expected [expr {180.0 - atan($w / 1e4) * 180 / $pi - atan($w / 1e7) * 180 / $pi}]
    set magnitude [expr {1000.0 / hypot(1, $w / 1e4) / hypot(1, $w / 1e7)}]
    expr {[near $margin $expected 0.2] && [near $magnitude 1.0 0.01] && $margin > 51 && $margin < 53}
}
check "a wider pole split gives more margin" {
    set small [lindex [measure::phase_margin $sweep [two_pole 1000.0 1e4 1e7 $sweep]] 0]
    set large [lindex [measure::phase_margin $sweep [two_pole 1000.0 1e4 1e8 $sweep]] 0]
    expr {$large > $small + 20}
}
check "positive feedback is refused" {
    refuses {*not negative*} { measure::phase_margin $sweep [lmap value [two_pole 1000.0 1e4 1e7 $sweep] {measure::cmul $value {-1 0}}] }
}
check "double injection recovers A/(1+k)" {
    # Tv = A + k, Ti = (1 + A)/k for a driver gain A and loading k
    set a {50.0 -20.0}
    set k {0.3 0.1}
    set tv [measure::cadd $a $k]
    set ti [measure::cdiv [measure::cadd {1 0} $a] $k]
    lassign [measure::middlebrook $tv $ti] re im
    lassign [measure::cdiv $a [measure::cadd {1 0} $k]] er ei
    expr {[near $re $er 1e-9] && [near $im $ei 1e-9]}
}

puts "worst values, both orders"
check "worst ratio high first" { near [measure::worst_ratio {1.015 0.99}] 1.015 1e-12 }
check "worst ratio low first" { near [measure::worst_ratio {0.99 1.015}] 1.015 1e-12 }
check "worst ratio below one" { near [measure::worst_ratio {1.001 0.97 1.02}] 0.97 1e-12 }
check "largest in range, rising" { near [measure::largest {1 2 3 4} {5 7 9 11} 2 3] 9 1e-12 }
check "largest in range, falling" { near [measure::largest {1 2 3 4} {11 9 7 5} 2 3] 9 1e-12 }
check "no point in range is refused" { refuses {*no point*} { measure::largest {1 2} {3 4} 5 6 } }
check "peaks of an offset sine" {
    set values {}
    for {set i 0} {$i < 400} {incr i} { lappend values [expr {3.0 + 2.0 * sin(2 * acos(-1) * $i / 400.0)}] }
    lassign [measure::peaks $values] above below
    expr {[near $above 2.0 1e-3] && [near $below 2.0 1e-3]}
}
check "peaks above and below, taller above" {
    lassign [measure::peaks {0 0 0 4}] above below
    expr {[near $above 3.0 1e-12] && [near $below 1.0 1e-12]}
}
check "peaks above and below, taller below" {
    lassign [measure::peaks {0 0 0 -4}] above below
    expr {[near $above 1.0 1e-12] && [near $below 3.0 1e-12]}
}
check "peaks of an empty record are refused" { refuses {*record of 0*} { measure::peaks {} } }
check "peaks of a garbled record are refused" { refuses {*not a number*} { measure::peaks {1 x 3} } }

puts "noise integral"
check "white density over a band" {
    set freqs {}
    set densities {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend freqs [expr {1e3 * pow(10, $i / 80.0)}]
        lappend densities 1e-12
    }
    near [measure::rms_integral $freqs $densities 10e3 20e6] [expr {1e-12 * sqrt(20e6 - 10e3)}] 1e-12
}

puts "bad inputs"
check "missing file is refused" { refuses {*no data file*} { measure::read_table [file join $scratch none.txt] } }
check "garbled number is refused" {
    set path [write_file [file join $scratch garbled.txt] " frequency mag_p\n 1e3 1.0\n 2e3 abc\n 3e3 1.0\n"]
    refuses {*not a number*} { measure::read_table $path }
}
check "nan is refused" {
    set path [write_file [file join $scratch nan.txt] " frequency mag_p\n 1e3 1.0\n 2e3 nan\n 3e3 1.0\n"]
    refuses {*not a number*} { measure::read_table $path }
}
check "short row is refused" {
    set path [write_file [file join $scratch short.txt] " frequency mag_p ph_p\n 1e3 1.0 0\n 2e3 1.0\n 3e3 1.0 0\n"]
    refuses {*a row of*} { measure::read_table $path }
}
check "missing column is refused" {
    set path [write_file [file join $scratch column.txt] " frequency mag_p\n 1e3 1.0\n 2e3 1.0\n 3e3 1.0\n"]
    refuses {*no column*} { measure::read_case $path }
}
check "frequency outside the sweep is refused" { refuses {*outside the sweep*} { measure::at {1 2 3} {1 1 1} 5 } }
check "unknown shape is refused" { refuses {*no shape*} { measure::shape_misses notch [ideal bandstop 1] 2e6 } }

puts "loop opening"
source [file join $root tools bench.tcl]
set mirror {.subckt block vdd vss p dp gp
Xcg dp gp p vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5
Xboost gp p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
Xcasc dp vcp spi vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1
Xin spi gpi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1
Xout spo dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1
Xlead dp gpi vss sky130_fd_pr__res_high_po W=0.35 L=8
.ends block
.subckt other a dp
Xout a dp a a sky130_fd_pr__pfet_01v8_lvt W=20 L=1
.ends other}
proc opened {text} {
    set lines {}
    foreach line [split $text \n] { lappend lines [string trim $line] }
    return $lines
}
check "diode loop opens at every gate and resistor end, not at drains" {
    set lines [opened [bench::open_loop $mirror block dp -]]
    expr {"Xout spo dp_load vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1" in $lines
        && "Xlead dp_load gpi vss sky130_fd_pr__res_high_po W=0.35 L=8" in $lines
        && "Xcasc dp vcp spi vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1" in $lines
        && "Xcg dp gp p vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5" in $lines
        && "Xout a dp a a sky130_fd_pr__pfet_01v8_lvt W=20 L=1" in $lines
        && [lsearch $lines "Vbreak dp_load dp *"] < [lsearch $lines ".ends block"]}
}
check "common-gate loop opens only at the device on its input" {
    set lines [opened [bench::open_loop $mirror block gp p]]
    expr {"Xcg dp gp_load p vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5" in $lines
        && "Xboost gp p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5" in $lines}
}
check "common-gate device with its ends swapped opens" {
    set swapped [string map {"Xcg dp gp p vss" "Xcg p gp dp vss"} $mirror]
    expr {"Xcg p gp_load dp vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5" in [opened [bench::open_loop $swapped block gp p]]}
}
check "a net with no gate is refused" { refuses {*no gate on spi*} { bench::open_loop $mirror block spi - } }
check "a missing block is refused" { refuses {*no gate*} { bench::open_loop $mirror nothing dp - } }

puts "bench figures from written data"
proc figures {bench folder} {
    global root
    return [exec tclsh [file join $root tools figures.tcl] $bench $folder 2>@1]
}
proc value_of {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} { error "no $name in: $text" }
    return $value
}
proc fresh {name} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}
# Start-up currents: bias and supply of each case and of its reference copy
proc startup_currents {folder bias_fast bias_slow bias_edge {reference 1.0e-05}} {
    set text ""
    foreach case {fast slow edge} value [list $bias_fast $bias_slow $bias_edge] {
        append text "bias_$case = $value\nbias_${case}_ref = $reference\n"
        append text "supply_$case = -6.9e-04\nsupply_${case}_ref = -6.9e-04\n"
    }
    write_file [file join $folder currents.txt] $text
}
check "startup ratio, slow ramp worse" {
    set folder [fresh startup_slow]
    startup_currents $folder 1.0e-05 0.97e-05 1.01e-05
    near [value_of [figures startup $folder] iref_ratio] 0.97 1e-9
}
check "startup ratio, EN edge worse" {
    set folder [fresh startup_edge]
    startup_currents $folder 1.0e-05 0.99e-05 1.03e-05
    near [value_of [figures startup $folder] iref_ratio] 1.03 1e-9
}
check "startup ratio, fast ramp worse and below one" {
    set folder [fresh startup_fast]
    startup_currents $folder 0.5e-05 1.0e-05 1.0e-05
    near [value_of [figures startup $folder] iref_ratio] 0.5 1e-9
}
check "startup with a dead core reads about zero" {
    set folder [fresh startup_dead]
    startup_currents $folder 1.0e-05 1.0e-05 1.0e-10
    near [value_of [figures startup $folder] iref_ratio] 1.0e-5 1e-9
}
check "startup with a dead reference copy fails" {
    set folder [fresh startup_dead_reference]
    startup_currents $folder 1.0e-05 1.0e-05 1.0e-05 1.0e-10
    refuses {*did not start*} { figures startup $folder }
}
check "startup with a garbled current fails" {
    set folder [fresh startup_garbled]
    startup_currents $folder 1.0e-05 x 1.0e-05
    refuses {*no bias_slow*} { figures startup $folder }
}
check "startup without its currents fails" {
    set folder [fresh startup_missing]
    refuses {*no data file*} { figures startup $folder }
}
# Rejection sweeps: bandpass is code 1, lowpass code 0; OUTN scaled by ratio
proc reject_data {folder iref_bp iref_lp supply_bp supply_lp {ratio 0.5}} {
    foreach {name value} [list iref_1 $iref_bp iref_0 $iref_lp supply_1 $supply_bp supply_0 $supply_lp] {
        set text " frequency mag_p mag_n\n"
        foreach f {1e4 1e5 1e6 2e7 3e7} scale {0.1 0.5 1.0 0.2 50.0} {
            append text " $f [expr {$value * $scale}] [expr {$value * $scale * $ratio}]\n"
        }
        write_file [file join $folder $name] $text
    }
}
check "rejection takes the larger mode, lowpass worse" {
    set folder [fresh reject_lowpass]
    reject_data $folder 0.2 0.45 3.0 1.0
    set text [figures reject $folder]
    expr {[near [value_of $text iref_gain] 0.45 1e-9] && [near [value_of $text supply_gain_ua_per_v] 3.0 1e-9]}
}
check "rejection takes the larger mode, bandpass worse" {
    set folder [fresh reject_bandpass]
    reject_data $folder 0.45 0.2 1.0 3.0
    set text [figures reject $folder]
    expr {[near [value_of $text iref_gain] 0.45 1e-9] && [near [value_of $text supply_gain_ua_per_v] 3.0 1e-9]}
}
check "rejection takes the larger pin, OUTN worse" {
    set folder [fresh reject_outn]
    reject_data $folder 0.2 0.1 3.0 1.0 2.0
    set text [figures reject $folder]
    expr {[near [value_of $text iref_gain] 0.4 1e-9] && [near [value_of $text supply_gain_ua_per_v] 6.0 1e-9]
          && [near [value_of $text supply_bandpass_outp_ua_per_v] 3.0 1e-9]}
}
check "rejection takes the larger pin, OUTP worse" {
    set folder [fresh reject_outp]
    reject_data $folder 0.2 0.1 3.0 1.0 0.25
    set text [figures reject $folder]
    expr {[near [value_of $text iref_gain] 0.2 1e-9] && [near [value_of $text supply_gain_ua_per_v] 3.0 1e-9]
          && [near [value_of $text supply_bandpass_outn_ua_per_v] 0.75 1e-9]}
}
check "rejection without a sweep fails" {
    set folder [fresh reject_missing]
    reject_data $folder 0.2 0.45 3.0 1.0
    file delete [file join $folder supply_0]
    refuses {*no data file*} { figures reject $folder }
}
check "rejection without its OUTN column fails" {
    set folder [fresh reject_no_outn]
    write_file [file join $folder iref_1] " frequency mag_p\n 1e4 0.1\n 1e6 0.2\n"
    foreach name {iref_0 supply_1 supply_0} { file copy [file join $folder iref_1] [file join $folder $name] }
    refuses {*no column mag_n*} { figures reject $folder }
}
# Supply split of a small top level
check "supply split feeds each block instance, not kit devices" {
    set top [fresh split_root]
    file mkdir [file join $top spice]
    write_file [file join $top spice cdta.spice] ".subckt cdta vdd vss z\nXdiff vdd vss z cdta_diff\n.ends cdta\n"
    write_file [file join $top spice risquad.spice] ".include cdta.spice\n.subckt risquad vdd vss z\nXcdta vdd vss z cdta\nXC z vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5\nXbuf vss vdd z buf\n.ends risquad\n"
    lassign [bench::split_supply $top $top] path feeds
    set text [bench::read_text $path]
    expr {$feeds eq {cdta xdiff risquad xcdta}
          && [string match "*Xdiff vdd_xdiff vss z cdta_diff\nVfeed_xdiff vdd_xdiff vdd dc 0 ac 0*" $text]
          && [string match "*XC z vss sky130*" $text] && [string match "*Xbuf vss vdd z buf*" $text]
          && ![string match "*.include*" $text]}
}
# Bandpass sweep peaking at 2 MHz and a white output noise density
proc noise_data {folder density} {
    set text " frequency mag_p\n"
    foreach f {1e5 1e6 1.9e6 2e6 2.1e6 4e6 4e7} m {0.05 0.5 0.95 1.0 0.95 0.5 0.05} { append text " $f $m\n" }
    write_file [file join $folder bandpass.txt] $text
    set text " frequency density\n"
    foreach f {1e3 1e4 1e6 2e7 3e7} { append text " $f $density\n" }
    write_file [file join $folder noise.txt] $text
}
check "noise of 100 pA/rtHz white over 10 kHz to 20 MHz" {
    set folder [fresh noise_white]
    noise_data $folder 100e-12
    set text [figures noise $folder]
    set rms [expr {100e-12 * sqrt(20e6 - 10e3)}]
    expr {[near [value_of $text out_rms_na] [expr {$rms * 1e9}] 1e-3]
        && [near [value_of $text out_density_pa] 100 1e-6]
        && [near [value_of $text dynamic_range_db] [expr {20 * log10(15e-6 / sqrt(2) / $rms)}] 1e-3]}
}
check "noise twice as dense loses 6 dB of range" {
    set folder [fresh noise_double]
    noise_data $folder 200e-12
    near [value_of [figures noise $folder] dynamic_range_db] [expr {20 * log10(15e-6 / sqrt(2) / (200e-12 * sqrt(20e6 - 10e3)))}] 1e-3
}
check "THD bench without its stimulus file fails" {
    set folder [fresh tran_missing]
    refuses {*no data file*} { figures tran_bp $folder }
}
check "func counts nine ideal cases" {
    set folder [fresh func_ideal]
    foreach index {0 1 2 3 4} name {lowpass bandpass highpass bandstop allpass} {
        file copy [file join $cases ideal_${name}_q1.txt] [file join $folder case$index]
    }
    set handle [open [file join $cases ideal_bandpass_q1.txt]]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set muted [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        lassign $line f mp pp mn pn
        append muted \n [format " %s %.8e %s %.8e %s" $f [expr {$mp * 1e-3}] $pp [expr {$mn * 1e-3}] $pn]
    }
    foreach index {5 6 7 8} { write_file [file join $folder case$index] $muted\n }
    expr {[value_of [figures func $folder] cases_ok] == 9}
}
check "func counts eight with a live mute case" {
    set folder [file join $scratch func_ideal]
    file copy -force [file join $cases ideal_bandpass_q1.txt] [file join $folder case8]
    expr {[value_of [figures func $folder] cases_ok] == 8}
}
check "func without a case file fails" {
    set folder [file join $scratch func_ideal]
    file delete [file join $folder case3]
    refuses {*no data file*} { figures func $folder }
}
check "bandpass figures of the ideal response" {
    set folder [fresh ac_bp]
    file copy [file join $cases ideal_bandpass_q1.txt] [file join $folder bandpass.txt]
    set text [figures ac_bp $folder]
    expr {[near [value_of $text f0_mhz] 2.0 0.002] && [near [value_of $text q] 1.0 0.005]}
}

puts "reset test results"
set reset_log {info power-up: en x sel xxx outputs xxxxxxxxxxx, 11 unknown, not judged
check en low, sel unknown: en 0 sel xxx outputs 0000011111x, 1 unknown
check en low, sel 0: en 0 sel 000 outputs 00x0z111110, 2 unknown
result: 2 checks, 3 unknown outputs
reset_tb.sv:60: $finish called at 30000 (1ps)
}
check "reset log of two checks with three unknown outputs" {
    set result [measure::reset_result $reset_log]
    expr {[dict get $result checks] == 2 && [dict get $result unknown] == 3 && [dict get $result unjudged] == 11}
}
check "reset log with a garbled result line fails" {
    refuses {*garbled result*} { measure::reset_result [string map {"3 unknown outputs" "three unknown outputs"} $reset_log] }
}
check "reset log without its result line fails" {
    refuses {*no result line*} { measure::reset_result [string map {"result: 2 checks, 3 unknown outputs" ""} $reset_log] }
}
check "reset result that disagrees with its checks fails" {
    refuses {*the lines give 2 and 3*} { measure::reset_result [string map {"3 unknown outputs" "0 unknown outputs"} $reset_log] }
}
check "reset check that miscounts its outputs fails" {
    refuses {*counts 0 unknown*} { measure::reset_result [string map {"0000011111x, 1 unknown" "0000011111x, 0 unknown"} $reset_log] }
}
check "reset check with cut outputs fails" {
    refuses {*garbled check*} { measure::reset_result [string map {00x0z111110 00x0z} $reset_log] }
}
check "empty reset log fails" { refuses {*no result line*} { measure::reset_result "" } }

# Run the testbench on a decoder with an ungated output and an undriven one
check "reset testbench counts an ungated and an undriven output" {
    set folder [fresh reset_faulty]
    set decoder [write_file [file join $folder faulty.sv] {module risquad_ctrl (
    input  logic [2:0] sel,
    input  logic       en,
    output logic       c_p, c_x, c_x2, c_xn, c_zn, cb_p, cb_x2, cb_xn, cb_zn, bias_en,
    output wire        cb_x
);
    assign c_p = sel[0];
    assign {c_x, c_x2, c_xn, c_zn} = 4'b0000;
    assign {cb_p, cb_x2, cb_xn, cb_zn} = 4'b1111;
    assign bias_en = en;
endmodule
}]
    set program [file join $folder faulty.vvp]
    exec iverilog -g2012 -s reset_tb -o $program [file join $root benches reset_tb.sv] $decoder 2>@1
    set result [measure::reset_result [exec vvp -n $program 2>@1]]
    expr {[dict get $result checks] == 9 && [dict get $result unknown] == 10 && [dict get $result unjudged] == 3}
}

# Real-number model helpers and the model itself
puts "model helpers"
source [file join $root tools model.tcl]
set model_folder [fresh model]

check "operating point row read by name" {
    set path [write_file [file join $model_folder op.txt] " n1 v_z i_p\n 1.0e-9 9.2e-01 -8.0e-08\n"]
    set row [model::read_row $path {i_p v_z}]
    expr {[dict get $row v_z] == 0.92 && [dict get $row i_p] == -8.0e-08}
}
check "operating point without a named value fails" {
    refuses {*has no v_x*} { model::read_row [file join $model_folder op.txt] {v_x} }
}
check "operating point with a garbled value fails" {
    set path [write_file [file join $model_folder op_bad.txt] " v_z i_p\n nan -8.0e-08\n"]
    refuses {*v_z is 'nan'*} { model::read_row $path {v_z} }
}
check "operating point with two rows fails" {
    set path [write_file [file join $model_folder op_two.txt] " v_z\n 1\n 2\n"]
    refuses {*3 lines*} { model::read_row $path {v_z} }
}
check "missing operating point fails" {
    refuses {*no data file*} { model::read_row [file join $model_folder none.txt] {v_z} }
}

set top_netlist {* top
.subckt risquad vdd vss iin p x n z
Xcdta vdd vss p n z x cdta
XR x n vss sky130_fd_pr__res_high_po W=1 L=11
XC1a x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2a z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XMsw x p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
Cwire_x x vss 20f
Cwire_p p vss 20f
Cdecouple vdd vss 1p
.ends risquad
XRoutside x n vss sky130_fd_pr__res_high_po W=1 L=5
}
check "passives of X, N and Z taken from the top level alone" {
    set lines [model::passives $top_netlist {x n z}]
    expr {[llength $lines] == 4 && [lsearch -glob $lines XR*] == 0 && [lsearch -glob $lines Cwire_p*] < 0
          && [lsearch -glob $lines XMsw*] < 0 && [lsearch -glob $lines XRoutside*] < 0}
}
check "top level without a kit resistor on X fails" {
    refuses {*no kit resistor*} { model::passives [string map {"XR x n" "XR y m"} $top_netlist] {x n z} }
}

# Block figures of a known filter: gm 250 uS, R 4 kOhm, C1 and C2 20 pF each
set omega [expr {2 * $pi * 2e6}]
set known_gm [dict create gm {2.5e-4 -1e-7} yz_gm [list 0 [expr {$omega * 1e-12}]] yx_gm [list 1e-7 [expr {$omega * 2e-12}]]]
set known_diff [dict create alpha_p {1.01 0} alpha_n {0.99 0.01} alpha_pc {1.02 0} alpha_nc {0.98 0} zp {25 3} zn {30 5} \
    yz_diff [list 4e-7 [expr {$omega * 1e-12}]]]
set known_mux [dict create a_p {0.5 0} a_x {0.51 0} a_x2 {0.49 0} a_xn {-0.5 0} a_zn {-0.52 0} \
    yx_mux [list 1e-7 [expr {$omega * 1e-12}]] yz_mux [list 1e-7 [expr {$omega * 1e-12}]]]
set known_out [dict create g_outp {2.01 0} g_outn {-1.99 0}]
set known_rc [dict create yx_rc [list 2.502e-4 [expr {$omega * 17e-12}]] yz_rc [list 0 [expr {$omega * 17e-12}]]]
set known_low [dict create yx_rc {2.5e-4 0}]
check "model parameters from block figures of a known filter" {
    set p [model::parameters $known_gm $known_diff $known_mux $known_out $known_rc $known_low 2e6]
    expr {[near [dict get $p R] 4000 1e-6] && [near [dict get $p C1] 20e-12 1e-18] && [near [dict get $p C2] 20e-12 1e-18]
          && [near [dict get $p GM] 2.5e-4 1e-12] && [near [dict get $p RZ] 2e6 1e-3] && [near [dict get $p RX] 2.5e6 1e-3]
          && [dict get $p ALPHA_N] == 0.99 && [dict get $p RN] == 30 && [dict get $p A_ZN] == -0.52 && [dict get $p G_OUTN] == -1.99
          && [near [dict get $p T_GM] [expr {1e-7 / 2.5e-4 / $omega}] 1e-15] && [dict get $p T_N] == 0 && [dict get $p T_P] == 0}
}
check "model parameters with a garbled figure fail" {
    refuses {*not a real and imaginary pair*} {
        model::parameters [dict replace $known_gm gm {nan}] $known_diff $known_mux $known_out $known_rc $known_low 2e6
    }
}
check "model parameters with an inductive node fail" {
    refuses {*not capacitive*} {
        model::parameters $known_gm $known_diff $known_mux $known_out [dict replace $known_rc yz_rc [list 0 [expr {-$omega * 40e-12}]]] $known_low 2e6
    }
}
check "frequency grid of ten a decade" {
    set freqs [model::grid 1e6 1e7 10]
    expr {[llength $freqs] == 11 && [near [lindex $freqs 0] 1e6 1e-3] && [near [lindex $freqs end] 1e7 1e-2]}
}
check "phase unwrapped upward and downward" {
    set up [model::unwrap {3.0 -3.0 -2.9}]
    set down [model::unwrap {-3.0 3.0 2.9}]
    expr {[near [lindex $up 1] [expr {2 * $pi - 3.0}] 1e-9] && [near [lindex $up 2] [expr {2 * $pi - 2.9}] 1e-9]
          && [near [lindex $down 1] [expr {3.0 - 2 * $pi}] 1e-9] && [near [lindex $down 2] [expr {2.9 - 2 * $pi}] 1e-9]}
}
check "model response of the wrong length fails" {
    set path [write_file [file join $model_folder short.txt] "1e6 1 0 1 3.1\n"]
    refuses {*holds 1 rows, not 2*} { model::read_response $path 2 }
}
check "garbled model response fails" {
    set path [write_file [file join $model_folder garbled.txt] "1e6 1 0 1\n2e6 1 0 1 3.1\n"]
    refuses {*not five numbers*} { model::read_response $path 2 }
}

# The model in Icarus with ideal blocks: f0 = 1/(2 pi R C) = 1.989 MHz, and
# four times the gm doubles it
proc ideal_model {folder gm {lag_n 0} {delay_p 0}} {
    set parameters [dict create GM $gm ALPHA_P 1 ALPHA_N 1 ALPHA_PC 1 ALPHA_NC 1 T_GM 0 T_P $delay_p T_N $lag_n RP 0 RN 0 RZ 1e15 RX 1e15 \
        R 4000 C1 20e-12 C2 20e-12 A_P 0.5 A_X 0.5 A_X2 0.5 A_XN -0.5 A_ZN -0.5 G_OUTP 2 G_OUTN -2]
    return [write_file [file join $folder model_params.svh] [model::svh $parameters "ideal blocks for the tests"]]
}
check "ideal model peaks at 1/(2 pi R C)" {
    set folder [fresh model_ideal]
    set f0 [model::sweep $root $folder [ideal_model $folder 2.5e-4] 1 [model::grid 1.5e6 2.6e6 100]]
    puts "  model f0 [format %.5g $f0] Hz"
    near $f0 1.98944e6 0.005e6
}
check "ideal model with four times the gm peaks at twice f0" {
    set folder [fresh model_gm4]
    set f0 [model::sweep $root $folder [ideal_model $folder 1e-3] 1 [model::grid 3e6 5e6 100]]
    near $f0 3.97887e6 0.01e6
}
check "a 3 ns lag in the n branch raises Q from 1 to about 1/(1 - 2 pi f0 T) = 1.039" {
    set folder [fresh model_lag]
    set response [model::response $root [ideal_model $folder 2.5e-4 3e-9] 1 [model::grid 0.8e6 5e6 100]]
    set q [dict get [measure::bandpass [dict get $response frequency] [dict get $response mag_p]] q]
    puts "  model Q [format %.4f $q]"
    near $q 1.039 0.01
}
check "a 5 ns delay of the p copy turns highpass by about 36 deg at 20 MHz and keeps its magnitude" {
    set plain [model::response $root [ideal_model [fresh model_plain] 2.5e-4] 2 {2e7}]
    set delayed [model::response $root [ideal_model [fresh model_delay] 2.5e-4 0 5e-9] 2 {2e7}]
    set turn [expr {([lindex [dict get $delayed ph_p] 0] - [lindex [dict get $plain ph_p] 0]) * 180 / $pi}]
    set ratio [expr {[lindex [dict get $delayed mag_p] 0] / [lindex [dict get $plain mag_p] 0]}]
    puts [format "  turned %.1f deg, magnitude ratio %.3f" $turn $ratio]
    expr {[near $turn -36 4] && [near $ratio 1.0 0.1]}
}
check "a p delay longer than the model's input history fails" {
    refuses {*vvp failed*exceeds the input history*} {
        model::response $root [ideal_model [fresh model_long_delay] 2.5e-4 0 1e-7] 2 {2e7}
    }
}
check "ideal model passes DC in lowpass with OUTN opposite OUTP, and is silent with EN low" {
    set folder [fresh model_lowpass]
    set svh [ideal_model $folder 2.5e-4]
    set low [model::response $root $svh 0 {1e5 2e5} {+periods=1}]
    set off [model::response $root $svh 0 {1e5 2e5} {+periods=1 +en=0}]
    set turn [expr {([lindex [dict get $low ph_n] 0] - [lindex [dict get $low ph_p] 0]) * 180 / $pi}]
    expr {[near [lindex [dict get $low mag_p] 0] 1.0 0.01] && [near [lindex [dict get $low mag_n] 0] 1.0 0.01]
          && [near [expr {abs(fmod($turn, 360.0))}] 180 2] && [lindex [dict get $off mag_p] 0] == 0 && [lindex [dict get $off mag_n] 0] == 0}
}

puts "flow figures from written metrics"
source [file join $root benches flow.tcl]
# Route and final metrics of one run; slacks are setup and hold at slow, then at fast
proc flow_metrics {folder drc antenna slacks} {
    lassign $slacks setup_slow hold_slow setup_fast hold_fast
    write_file [file join $folder 5_2_route.json] "{
\t\"detailedroute__route__drc_errors__iter:0\": 7,
\t\"detailedroute__route__drc_errors\": $drc,
\t\"detailedroute__antenna_diodes_count\": 0,
\t\"detailedroute__antenna__violating__nets\": $antenna,
\t\"detailedroute__antenna__violating__pins\": 9
}
"
    write_file [file join $folder 6_report.json] "{
\t\"finish__timing__setup__ws\": [expr {min($setup_slow, $setup_fast)}],
\t\"finish__timing__hold__ws\": [expr {min($hold_slow, $hold_fast)}],
\t\"finish__timing__setup__ws__corner:slow\": $setup_slow,
\t\"finish__timing__hold__ws__corner:slow\": $hold_slow,
\t\"finish__timing__setup__ws__corner:fast\": $setup_fast,
\t\"finish__timing__hold__ws__corner:fast\": $hold_fast
}
"
}
check "flow adds DRC and antenna violations" {
    set folder [fresh flow_count]
    flow_metrics $folder 2 1 {1.761 0.961841 3.34121 0.322408}
    expr {[dict get [flow::figures $folder] route_violations] == 3}
}
check "flow takes setup at slow and hold at fast" {
    set folder [fresh flow_known]
    flow_metrics $folder 0 0 {0.75 0.961841 3.34121 0.322408}
    set figures [flow::figures $folder]
    expr {[dict get $figures route_violations] == 0
        && [near [dict get $figures slack_slow_ns] 0.75 1e-9]
        && [near [dict get $figures slack_fast_ns] 0.322408 1e-9]}
}
check "flow takes hold at slow and setup at fast" {
    set folder [fresh flow_swapped]
    flow_metrics $folder 0 0 {1.5 0.25 0.6 2.0}
    set figures [flow::figures $folder]
    expr {[near [dict get $figures slack_slow_ns] 0.25 1e-9] && [near [dict get $figures slack_fast_ns] 0.6 1e-9]}
}
check "flow keeps the sign of a negative slack" {
    set folder [fresh flow_negative]
    flow_metrics $folder 0 0 {-0.4 0.2 1.0 0.3}
    near [dict get [flow::figures $folder] slack_slow_ns] -0.4 1e-9
}
check "flow without route metrics fails" {
    set folder [fresh flow_missing]
    flow_metrics $folder 0 0 {1.0 0.5 2.0 0.3}
    file delete [file join $folder 5_2_route.json]
    refuses {no metrics file*5_2_route.json} { flow::figures $folder }
}
check "flow without an antenna count fails" {
    set folder [fresh flow_no_antenna]
    flow_metrics $folder 0 0 {1.0 0.5 2.0 0.3}
    set path [file join $folder 5_2_route.json]
    write_file $path [string map {antenna__violating__nets antenna__nets} [bench::read_text $path]]
    refuses {*has no detailedroute__antenna__violating__nets} { flow::figures $folder }
}
check "flow without a corner's hold slack fails" {
    set folder [fresh flow_no_hold]
    flow_metrics $folder 0 0 {1.0 0.5 2.0 0.3}
    set path [file join $folder 6_report.json]
    write_file $path [string map {hold__ws__corner:fast hold__ws__corner:ff} [bench::read_text $path]]
    refuses {*has no finish__timing__hold__ws__corner:fast} { flow::figures $folder }
}
check "flow with truncated metrics fails" {
    set folder [fresh flow_truncated]
    flow_metrics $folder 0 0 {1.0 0.5 2.0 0.3}
    set path [file join $folder 6_report.json]
    write_file $path [string range [bench::read_text $path] 0 80]
    refuses {can't parse*} { flow::figures $folder }
}
check "flow with a word for a slack fails" {
    set folder [fresh flow_word]
    flow_metrics $folder 0 0 {1.0 0.5 2.0 0.3}
    set path [file join $folder 6_report.json]
    write_file $path [string map {": 2.0" ": \"n/a\""} [bench::read_text $path]]
    refuses {*is not a number*} { flow::figures $folder }
}
check "flow with an untimed corner fails" {
    set folder [fresh flow_untimed]
    flow_metrics $folder 0 0 {1.0 1e+30 2.0 1e+30}
    refuses {*no path was timed} { flow::figures $folder }
}
check "flow with a fractional violation count fails" {
    set folder [fresh flow_fraction]
    flow_metrics $folder 0.5 0 {1.0 0.5 2.0 0.3}
    refuses {*is not a count*} { flow::figures $folder }
}
check "flow with corners that miss the flow's own worst fails" {
    set folder [fresh flow_mismatch]
    flow_metrics $folder 0 0 {1.0 0.5 2.0 0.3}
    set path [file join $folder 6_report.json]
    write_file $path [string map {"\"finish__timing__setup__ws\": 1.0" "\"finish__timing__setup__ws\": 0.5"} [bench::read_text $path]]
    refuses {worst setup slack*} { flow::figures $folder }
}

puts "decoder testbench results"
source [file join $root tools logic.tcl]
set fails "FAIL sel 100, en 1 (allpass) c_x2: reads 0, table 1\nFAIL sel 100, en 1 (allpass) cb_x2: reads 1, table 0\n"
check "result line with two failures" {
    set result [logic::result "routing: 176 checks, 2 failures\n${fails}logic_tb: 264 checks, 2 failures\n"]
    expr {[dict get $result checks] == 264 && [dict get $result failures] == 2}
}
check "result line with no failures" {
    set result [logic::result "pass sel 000, en 1 (lowpass) c_p: reads 0, table 0\nlogic_tb: 3 checks, 0 failures\n"]
    expr {[dict get $result checks] == 3 && [dict get $result failures] == 0}
}
check "missing result line is refused" { refuses {*no result line*} { logic::result "routing: 176 checks, 0 failures\n" } }
check "empty log is refused" { refuses {*no result line*} { logic::result "" } }
check "garbled result line is refused" { refuses {*garbled*} { logic::result "logic_tb: 264 checks, two failures\n" } }
check "cut result line is refused" { refuses {*garbled*} { logic::result "logic_tb: 264 checks, 0 fai" } }
check "two result lines are refused" {
    refuses {*2 result lines*} { logic::result "logic_tb: 264 checks, 0 failures\nlogic_tb: 264 checks, 0 failures\n" }
}
check "failures unlike the FAIL lines are refused" {
    refuses {*counts 0 failures, the log 2*} { logic::result "${fails}logic_tb: 264 checks, 0 failures\n" }
}
check "more failures than checks are refused" { refuses {*3 failures in 2 checks*} { logic::result "logic_tb: 2 checks, 3 failures\n" } }
check "no checks are refused" { refuses {*no checks*} { logic::result "logic_tb: 0 checks, 0 failures\n" } }

# Datasheet tables
puts "datasheet tables"
source [file join $root tools datasheet.tcl]
set sheet_rows {# rows
[[spec]]
name = "bp_q"
about = "Bandpass Q"
figure = "ac_bp.q"
min = 0.8
max = 1.25

[[goal]]
figure = "ratio"
max = 1.2

[[spec]]
name = "noise_integral"
about = "Output noise"
figure = "noise.out_rms_na"
unit = "nA"
stretch = true

[[bench]]
name = "ac_bp"
}
check "configuration rows read with their limits, goals and benches left out" {
    set rows [sheet::read_rows $sheet_rows]
    expr {[llength $rows] == 2 && [dict get [lindex $rows 0] max] == 1.25 && [dict get [lindex $rows 1] unit] eq "nA"
          && [sheet::limit [lindex $rows 0]] eq "0.8 to 1.25" && [sheet::limit [lindex $rows 1]] eq "none"}
}
check "configuration row without a figure fails" {
    refuses {*without a name or figure*} { sheet::read_rows "\[\[spec\]\]\nname = \"x\"\n" }
}
set sheet_values "row,where,value,unit,netlist
bp_q,tt,1.04,,schematic
bp_q,slow,1.02,,schematic
offset_outp,tt sample 1,-4.97,uA,schematic
offset_outp,tt sample 2,4.93,uA,schematic
offset_outp,tt sample 3,0.5,uA,schematic
"
check "values grouped by corner, with the range of several samples" {
    set values [sheet::read_values $sheet_values]
    expr {[sheet::at_corner [dict get $values bp_q] slow] eq "1.02" && [sheet::at_corner [dict get $values bp_q] fast] eq ""
          && [sheet::at_corner [dict get $values offset_outp] tt] eq "-4.97 to 4.93"}
}
check "range of samples is the same in either order" {
    set forward [sheet::at_corner {{tt 3 {} s} {tt -2 {} s}} tt]
    set backward [sheet::at_corner {{tt -2 {} s} {tt 3 {} s}} tt]
    expr {$forward eq "-2 to 3" && $backward eq "-2 to 3"}
}
check "values table with a garbled line fails" {
    refuses {*has no number*} { sheet::read_values "row,where,value,unit,netlist\nbp_q,tt,one,,schematic\n" }
}
check "values table with another header fails" {
    refuses {*header*} { sheet::read_values "name,value\nbp_q,1\n" }
}
check "a sigma row is found at its corner" {
    expr {[sheet::at_corner {{{tt, sigma of 30 samples} 1.45 uA schematic}} tt] ne ""
          && [sheet::at_corner {{{tt, sigma of 30 samples} 1.45 uA schematic}} slow] eq ""}
}
check "a quoted where with a comma is one field" {
    set values [sheet::read_values "row,where,value,unit,netlist\noffset_outp_sigma,\"tt, sigma of 30 samples\",1.45,uA,schematic\n"]
    expr {[lindex [dict get $values offset_outp_sigma] 0] eq {{tt, sigma of 30 samples} 1.45 uA schematic}}
}
check "status from the verdict where signoff judged the row, else from the limits" {
    set rows [sheet::read_rows $sheet_rows]
    set verdicts {bp_q {fail 1}}
    set q [sheet::status [lindex $rows 0] {{tt 1.3 {} s}} $verdicts]
    set missed [sheet::status [dict replace [lindex $rows 0] name other] {{tt 1.3 {} s} {slow 1.0 {} s}} {}]
    set met [sheet::status [dict replace [lindex $rows 0] name other] {{tt 1.0 {} s}} {}]
    set printed [sheet::status [lindex $rows 1] {{tt 132 nA s}} {}]
    expr {$q eq "open" && $missed eq "missed" && $met eq "met" && $printed eq "printed"}
}
check "device areas of a netlist, one of mult and m counted" {
    set areas [sheet::device_areas {XM1 d g s b sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
+ sa=0 mult=2 m=2
XR1 a b vss sky130_fd_pr__res_high_po W=1 L=11
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=2
Cwire a vss 20f}]
    expr {[dict get $areas gate] == 16.0 && [dict get $areas resistor] == 11.0 && [dict get $areas mim] == 5000.0}
}
check "device without W fails" {
    refuses {*no W and L*} { sheet::device_areas "XM1 d g s b sky130_fd_pr__nfet_01v8 L=2 nf=1" }
}
check "dynamic range of 106 nA rms under a 15 uA peak sine is 40 dB" {
    near [sheet::dynamic_range 106.07] 40.0 0.01
}
check "cell areas read from a drawn report, and a report without them fails" {
    set areas [sheet::drawn_areas {{"figures": {"cdta_gm.area_um2": 4135.9, "cdta_diff.area_um2": 10981.7, "spec.loop_margin": 83.8}}}]
    expr {[dict get $areas cdta_gm] == 4135.9 && [dict size $areas] == 2
          && [refuses {*no cell area*} { sheet::drawn_areas {{"figures": {"spec.loop_margin": 83.8}}} }]}
}

check "goals read from a configuration" {
    set goals [sheet::read_blocks $sheet_rows goal]
    expr {[llength $goals] == 1 && [dict get [lindex $goals 0] figure] eq "ratio" && [sheet::limit [lindex $goals 0]] eq "at most 1.2"}
}
check "an array over several lines is read as a list, and one left open fails" {
    set rows [sheet::read_blocks {[[spec]]
name = "far"
out_of_reach = [
    "attempt 1, wider: 2.7 MHz",
    "attempt 2, longer: 2.6 MHz",
]
figure = "ac.f0"

[[spec]]
name = "near"
figure = "ac.q"} spec]
    expr {[llength $rows] == 2 && [dict get [lindex $rows 0] out_of_reach] eq {{attempt 1, wider: 2.7 MHz} {attempt 2, longer: 2.6 MHz}}
          && [dict get [lindex $rows 0] figure] eq "ac.f0" && [dict get [lindex $rows 1] name] eq "near"
          && [refuses {*no closing bracket*} { sheet::read_blocks "\[\[spec\]\]\nname = \"far\"\nout_of_reach = \[\n    \"attempt 1\"," spec }]}
}
check "areas grouped by thousands" {
    expr {[sheet::grouped 72046.4] eq "72,046" && [sheet::grouped 999] eq "999" && [sheet::grouped 1234567] eq "1,234,567"}
}

# BSIM4 parameter check reader
puts "model check reader"
source [file join $root tools model_check.tcl]
set check_folder [fresh model_check]
set check_text {Note: Starting dynamic gmin stepping

Checking parameters for BSIM 4.5 model xdut.xctrl.xctrl7.x3:nshort_model.48
Warning: Eta0 = -0.0286127 is negative.

Checking parameters for BSIM 4.5 model xdut.xout.xmncs:pshort_model.41
Fatal: Pclm = -0.00102272 is not positive.
Warning: A2 = 1.1022 is larger than 1. A2 is set to 1 and A1 is set to 0.
Fatal error: detected during BSIM4v5.5.0 parameter checking for 
    model xdut.xout.xmncs:pshort_model.41 of device instance m.xdut.xout.xmncs.msky130_fd_pr__pfet_01v8

doAnalyses: no such parameter on this device or parameter is missing
Warning: Dynamic gmin stepping failed
}
check "a warning is read with its device and model bin" {
    set result [modelcheck::read_checks [write_file [file join $check_folder warning.err] [lindex [split $check_text \n] 2]\n[lindex [split $check_text \n] 3]\n]]
    expr {[dict get $result checks] eq {{xdut.xctrl.xctrl7.x3 nshort_model.48 Warning {Eta0 = -0.0286127 is negative.}}}
          && [dict get $result stopped] eq ""}
}
check "a fatal check is read, and names the device that stopped the run" {
    set result [modelcheck::read_checks [write_file [file join $check_folder fatal.err] $check_text]]
    set checks [dict get $result checks]
    expr {[llength $checks] == 3 && [lindex $checks 1] eq {xdut.xout.xmncs pshort_model.41 Fatal {Pclm = -0.00102272 is not positive.}}
          && [lindex $checks 2 2] eq "Warning" && [dict get $result stopped] eq "xdut.xout.xmncs"}
}
check "a clean run has no checks" {
    set result [modelcheck::read_checks [write_file [file join $check_folder clean.err] "Note: Starting dynamic gmin stepping\n"]]
    expr {[dict get $result checks] eq {} && [dict get $result stopped] eq ""}
}
check "a missing check file fails" {
    refuses {*no file*} { modelcheck::read_checks [file join $check_folder none.err] }
}
check "a check header with no message fails" {
    refuses {*gives no message*} {
        modelcheck::read_checks [write_file [file join $check_folder empty.err] "Checking parameters for BSIM 4.5 model x1.xm1:nshort_model.3\n\n"]
    }
}
check "a check of a model that names no device fails" {
    refuses {*names no device*} {
        modelcheck::read_checks [write_file [file join $check_folder plain.err] "Checking parameters for BSIM 4.5 model nshort\nWarning: Eta0 = -1 is negative.\n"]
    }
}
check "a stop at a device without a fatal message fails" {
    set text [string map {"Fatal: Pclm" "Warning: Pclm"} $check_text]
    refuses {*has no fatal message*} { modelcheck::read_checks [write_file [file join $check_folder unfounded.err] $text] }
}
check "a fatal stop without its model line fails" {
    refuses {*names no model*} {
        modelcheck::read_checks [write_file [file join $check_folder cut.err] "Fatal error: detected during BSIM4v5.5.0 parameter checking for \n\n"]
    }
}
check "a solved operating point shows a completed check, a missing or failed one does not" {
    expr {[modelcheck::completed [write_file [file join $check_folder done.log] "model_check_vdd = 1.620000e+00\n"]]
          && ![modelcheck::completed [write_file [file join $check_folder aborted.log] "op simulation(s) aborted\n"]]
          && ![modelcheck::completed [write_file [file join $check_folder nan.log] "model_check_vdd = nan\n"]]}
}
check "a missing run log fails" {
    refuses {*no file*} { modelcheck::completed [file join $check_folder none.log] }
}

set check_netlist {.subckt out_mirror vdd vss zc ibias
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2 * W' m=1
XMncs nc vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
.ends
.subckt risquad_ctrl vdd vss a y
Xctrl7 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt risquad vdd vss zc ibias a y
Xout vdd vss zc ibias out_mirror
Xctrl vdd vss a y risquad_ctrl
.ends
Xdut vdd vss zc ibias a y risquad
Xbuf_en a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
}
set check_hierarchy [modelcheck::hierarchy $check_netlist]
check "a device is placed in its block, through a standard cell and at the bench" {
    expr {[modelcheck::locate $check_hierarchy xdut.xout.xmncs] eq {out_mirror out_mirror XMncs XMncs}
          && [modelcheck::locate $check_hierarchy xdut.xctrl.xctrl7.x3] eq {risquad_ctrl risquad_ctrl Xctrl7 Xctrl7.X3}
          && [modelcheck::locate $check_hierarchy xbuf_en.x3] eq {bench {} Xbuf_en Xbuf_en.X3}}
}
check "a device path that does not resolve fails" {
    expr {[refuses {*does not resolve at 'xmnew'*} { modelcheck::locate $check_hierarchy xdut.xout.xmnew }]
          && [refuses {*no kit device*} { modelcheck::locate $check_hierarchy xdut.xout }]}
}
check "a dropped device leaves its continuation lines and the other devices" {
    set text [modelcheck::remove $check_netlist out_mirror XMncs]
    expr {![string match *XMncs* $text] && ![string match "*ps='2*int*" $text] && [string match "*pd='2 \\* W'*" $text]
          && [llength [split $text \n]] == [llength [split $check_netlist \n]] - 2}
}
check "dropping a device that is not there fails" {
    refuses {*has 0 instances XMncs*} { modelcheck::remove $check_netlist in_mux XMncs }
}

# Findings of runs as the bench writes them
proc findings_run {base run text} {
    set folder [file join $base $run spec model_check $run]
    file mkdir $folder
    write_file [file join $folder findings.txt] $text
}
set check_runs [fresh model_check_runs]
findings_run $check_runs slow "Fatal\tout_mirror\tXMncs\tpshort_model.41\tPclm = -0.001 is not positive.\nWarning\tout_mirror\tXMncs\tpshort_model.41\tA2 = 1.1 is larger than 1.\nFatal\tin_mux\tXMncs\tpshort_model.41\tPclm = -0.001 is not positive.\ncomplete after 3 runs\n"
findings_run $check_runs tt "complete after 1 run\n"
findings_run $check_runs fast "Warning\tcdta_gm\tX4\tnlowvt_model.3\tEta0 = -0.0004 is negative.\ncomplete after 1 run\n"
findings_run $check_runs cut "Fatal\tout_mirror\tXMncs\tpshort_model.41\tPclm = -0.001 is not positive.\n"
findings_run $check_runs garbled "Fatal out_mirror XMncs\ncomplete after 1 run\n"
check "fatal devices counted over runs, warnings alone not counted" {
    expr {[modelcheck::report $check_runs {slow tt fast}] == 2 && [modelcheck::report $check_runs {fast tt}] == 0}
}
check "a run without findings, cut short or garbled fails" {
    expr {[refuses {*0 findings files*} { modelcheck::report $check_runs {tt fast_1v62} }]
          && [refuses {*does not end in a completed check*} { modelcheck::report $check_runs {cut} }]
          && [refuses {*unread line*} { modelcheck::report $check_runs {garbled} }]}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

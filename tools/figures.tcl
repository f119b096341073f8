#!/usr/bin/env tclsh
# Bench figures from written data

source [file join [file dirname [info script]] measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc load {name} {
    global folder
    return [measure::read_table [file join $folder $name]]
}

# One value that ngspice printed into a file as "name = value"
proc printed {file name} {
    global folder
    set path [file join $folder $file]
    if {![file readable $path]} { error "figures: no data file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp "$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "figures: $file holds no $name"
    }
    return $value
}

# Bandpass f0 from the sweep in bandpass.txt
proc bandpass_of {table} {
    return [measure::bandpass [measure::column $table frequency] [measure::column $table mag_p]]
}

lassign $argv bench folder
if {$folder eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} { puts stderr "usage: tclsh tools/figures.tcl BENCH \[FOLDER\], FOLDER from SIGNOFF_DIR by default"; exit 2 }
    set folder $::env(SIGNOFF_DIR)
}

if {[catch {
    switch -- $bench {
        ac_bp {
            set result [bandpass_of [load bandpass.txt]]
            figure f0_mhz [expr {[dict get $result f0] / 1e6}]
            figure q [dict get $result q]
            figure peak_db [measure::db [dict get $result peak]]
        }
        ac_lp {
            set table [load lowpass.txt]
            figure gain_10k_db [measure::db [measure::at [measure::column $table frequency] [measure::column $table mag_p] 10e3]]
        }
        ac_bs {
            set f0 [dict get [bandpass_of [load bandpass.txt]] f0]
            set stop [load bandstop.txt]
            set pass [load passband.txt]
            set reference [measure::at [measure::column $pass frequency] [measure::column $pass mag_p] 10e3]
            set floor [measure::at [measure::column $stop frequency] [measure::column $stop mag_p] $f0]
            figure notch_db [expr {[measure::db $reference] - [measure::db $floor]}]
        }
        func {
            set names {lowpass bandpass highpass bandstop allpass mute mute mute mute}
            set labels {000 001 010 011 100 101 110 111 {EN low}}
            set bandpass [measure::read_case [file join $folder case1]]
            set f0 [dict get [measure::bandpass [dict get $bandpass freq] [dict get $bandpass mag_p]] f0]
            set good 0
            foreach index {0 1 2 3 4 5 6 7 8} function $names label $labels {
                set misses [measure::shape_misses $function [measure::read_case [file join $folder case$index]] $f0]
                if {$misses eq {}} {
                    incr good
                    puts "case $label $function: ok"
                } else {
                    puts "case $label $function: [join $misses {; }]"
                }
            }
            figure cases_ok $good
        }
        zin {
            foreach side {p n} {
                set table [load z$side.txt]
                figure z${side}_max_ohm [measure::largest [measure::column $table frequency] [measure::column $table z_mag] 1e3 10e6]
            }
            # Current reaching the input device, with the source's 1 MOhm and 2 pF
            set table [load iin.txt]
            set transfer {}
            set impedance {}
            foreach f [measure::column $table frequency] re [measure::column $table v_re] im [measure::column $table v_im] {
                set admittance [list 1e-6 [expr {2 * $measure::pi * $f * 2e-12}]]
                set current [measure::cadd {1 0} [measure::cmul {-1 0} [measure::cmul [list $re $im] $admittance]]]
                lappend transfer [measure::db [expr {hypot([lindex $current 0], [lindex $current 1])}]]
                set ratio [measure::cdiv [list $re $im] $current]
                lappend impedance [expr {hypot([lindex $ratio 0], [lindex $ratio 1])}]
            }
            set freqs [measure::column $table frequency]
            figure iin_transfer_max_db [measure::largest $freqs $transfer 1e3 20e6]
            figure iin_transfer_min_db [expr {-[measure::largest $freqs [lmap value $transfer {expr {-$value}}] 1e3 20e6]}]
            figure iin_zin_max_ohm [measure::largest $freqs $impedance 1e3 20e6]
        }
        noise {
            set f0 [dict get [bandpass_of [load bandpass.txt]] f0]
            set table [load noise.txt]
            set freqs [measure::column $table frequency]
            set densities [measure::column $table density]
            figure out_density_pa [expr {[measure::at $freqs $densities $f0] * 1e12}]
            set rms [measure::rms_integral $freqs $densities 10e3 20e6]
            figure out_rms_na [expr {$rms * 1e9}]

            # Against a full-scale sine of 15 uA peak
            figure dynamic_range_db [measure::db [expr {15e-6 / sqrt(2.0) / $rms}]]
        }
        reject {
            # Worst of both pins and both modes
            foreach {code mode} {1 bandpass 0 lowpass} {
                foreach {kind unit} {iref "" supply _ua_per_v} {
                    set table [load ${kind}_$code]
                    set freqs [measure::column $table frequency]
                    foreach pin {p n} {
                        set worst($kind,$mode,$pin) [measure::largest $freqs [measure::column $table mag_$pin] 10e3 20e6]
                        figure ${kind}_${mode}_out${pin}$unit $worst($kind,$mode,$pin)
                    }
                }
            }
            foreach {kind name} {iref iref_gain supply supply_gain_ua_per_v} {
                figure $name [tcl::mathfunc::max {*}[lmap key [array names worst $kind,*] {set worst($key)}]]
            }
        }
        tran_bp - tran_ap {
            set frequency [printed stimulus.txt f_stimulus]
            set table [load record.txt]
            figure thd_pct [measure::thd [measure::column $table time] [measure::column $table out_p] $frequency]
        }
        startup {
            # Each case over its reference copy, so a dead core reads about zero
            set bias {}
            set supply {}
            foreach case {fast slow edge} {
                foreach kind {bias supply} {
                    set current [printed currents.txt ${kind}_$case]
                    set reference [printed currents.txt ${kind}_${case}_ref]
                    if {$kind eq "bias" && abs($reference) < 1e-6} {
                        error [format "figures: the reference copy of the %s case carries %.3g uA, so it did not start" $case [expr {$reference * 1e6}]]
                    }
                    lappend $kind [expr {$current / $reference}]
                }
                figure bias_${case}_ua [expr {[printed currents.txt bias_$case] * 1e6}]
            }
            figure iref_ratio [measure::worst_ratio $bias]
            figure supply_ratio [measure::worst_ratio $supply]
        }
        default { error "figures: no bench $bench" }
    }
} message]} {
    puts stderr $message
    exit 1
}

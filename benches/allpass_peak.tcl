#!/usr/bin/env tclsh
# All-pass transconductor peak

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools measure.tcl]
namespace import bench::fail bench::read_text bench::write_text
set folder [bench::environment]

# Meter the transconductor's output into node X
set metered [bench::metered_top $root $folder x]

# Take the fixture with the metered copy as the device under test
set fixture {}
foreach line [split [read_text [file join $root benches fixture.inc]] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        .include { continue }
        xdut { set line [join [lreplace $words end end risquad_metered]] }
    }
    lappend fixture $line
}

# Drive all-pass at 0.71 f0 with a 15 uA peak, where the plan puts the
# transconductor's largest swing, and record its output and OUTP once settled
set record [file join $folder record.txt]
set printed [file join $folder stimulus.txt]
set deck [file join $folder allpass_peak.sp]
write_text $deck "* all-pass transconductor peak
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$metered\"
.param sel0_level=0 sel1_level=0 sel2_level=1 en_level=1
[join $fixture \n]
.control
set wr_singlescale
set wr_vecnames
ac dec 200 100k 40meg
let phase_p = cph(i(vout_p))
meas ac f0 when phase_p=-3.14159265 cross=1
let f_stimulus = 0.71 * f0
print f0 f_stimulus > $printed
alter @iin\[sin\] = \[ 0 15u \$&f_stimulus \]
tran 1n 36u 20u
linearize i(v.xdut.vmeter_x) i(vout_p)
let x_ua = i(v.xdut.vmeter_x) * 1e6
let out_ua = i(vout_p) * 1e6
wrdata $record x_ua out_ua
.endc
.end
"
puts "allpass_peak: running all-pass at 0.71 f0"
bench::ngspice $deck [file join $folder allpass_peak.log] "the all-pass record"

# Peaks about the mean, and distortion of each record
if {![regexp {f_stimulus\s*=\s*(\S+)} [read_text $printed] -> frequency] || ![string is double -strict $frequency]} {
    fail "no stimulus frequency in $printed"
}
if {[catch {
    set table [measure::read_table $record]
    set times [measure::column $table time]
    foreach name {x_ua out_ua} label {x out} {
        set values [measure::column $table $name]
        lassign [measure::peaks $values] above below
        puts [format "%s_peak_pos_ua = %.4g" $label $above]
        puts [format "%s_peak_neg_ua = %.4g" $label $below]
        puts [format "%s_thd_pct = %.4g" $label [measure::thd $times $values $frequency]]
    }
} problem]} { fail $problem }
puts [format "f_stimulus_mhz = %.4g" [expr {$frequency / 1e6}]]

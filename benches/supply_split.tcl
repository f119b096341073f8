#!/usr/bin/env tclsh
# Supply ripple to both outputs, one block at a time

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools bench.tcl]
source [file join $root tools measure.tcl]
namespace import bench::fail bench::read_text bench::write_text
set folder [bench::environment]

# Give every block instance its own feed from vdd
lassign [bench::split_supply $root $folder] split feeds
set sources [dict create all vdd]
foreach {parent instance} $feeds {
    set holder [expr {$parent eq "risquad" ? "xdut" : "xdut.xcdta"}]
    dict set sources [string range $instance 1 end] v.$holder.vfeed_$instance
}
set fixture [lsearch -all -inline -not -regexp [split [read_text [file join $root benches fixture.inc]] \n] {^\.include}]

# Ripple the whole supply, then each feed alone, in bandpass and lowpass
set control {}
foreach code {1 0} {
    append control "let s0 = @vdd\[dc\] * $code\nalter vsel0 dc = \$&s0\n"
    dict for {run source} $sources {
        set tag ${run}_$code
        append control "alter $source acmag = 1
ac dec 50 10k 20meg
let mag_p = mag(i(vout_p)) * 1e6
let mag_n = mag(i(vout_n)) * 1e6
wrdata [file join $folder $tag.txt] mag_p mag_n
alter $source acmag = 0
"
    }
}
set deck [file join $folder supply_split.sp]
write_text $deck "* supply ripple one block at a time
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
.include \"$split\"
.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1
[join $fixture \n]
.control
set wr_singlescale
set wr_vecnames
alter iin acmag = 0
$control.endc
.end
"
puts "supply_split: [dict size $sources] supply feeds, bandpass and lowpass"
bench::ngspice $deck [file join $folder supply_split.log] "the supply split"

# Worst over 10 kHz to 20 MHz, and the value at 20 MHz, of each feed and pin
if {[catch {
    foreach code {1 0} mode {bandpass lowpass} {
        foreach run [dict keys $sources] {
            set table [measure::read_table [file join $folder ${run}_$code.txt]]
            set freqs [measure::column $table frequency]
            set name $run
            foreach pin {p n} {
                set values [measure::column $table mag_$pin]
                puts [format "%s_%s_out%s_max_ua_per_v = %.4g" $mode $name $pin [measure::largest $freqs $values 10e3 20e6]]
                puts [format "%s_%s_out%s_20m_ua_per_v = %.4g" $mode $name $pin [measure::at $freqs $values 20e6]]
            }
        }
    }
} problem]} { fail $problem }

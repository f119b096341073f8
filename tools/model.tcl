# Real-number model helpers

namespace eval model {}

proc model::fail {message} {
    return -code error "model: $message"
}

# Named values from a one-row wrdata file of an operating point
proc model::read_row {path names} {
    if {![file readable $path]} { fail "no data file $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != 2} { fail "$path holds [llength $lines] lines, not a header and one row" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $header] != [llength $values]} { fail "$path: [llength $values] values under [llength $header] names" }
    set result {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} { fail "$path has no $name" }
        set value [lindex $values $index]
        if {![measure::finite $value]} {
            fail "$path: $name is '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# Passive device lines of the top level that touch only the listed nets and vss
proc model::passives {netlist nets} {
    set inside 0
    set lines {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set inside [expr {[lindex $words 1] eq "risquad"}]; continue }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || $first eq ""} continue
        switch -glob -- $first {
            c* - r* { set nodes [lrange $words 1 2] }
            x* {
                set model [lsearch -glob -inline $words sky130_fd_pr__*]
                if {![regexp {__(res|cap)_} $model]} continue
                set nodes [lrange $words 1 [expr {[lsearch -exact $words $model] - 1}]]
            }
            default continue
        }
        set mine 0
        set foreign 0
        foreach node $nodes {
            if {[lsearch -exact $nets $node] >= 0} { set mine 1 } elseif {$node ne "vss"} { set foreign 1 }
        }
        if {$mine && !$foreign} { lappend lines $line }
    }
    if {![llength [lsearch -all -regexp $lines {res_}]]} { fail "the top level has no kit resistor on [join $nets {, }]" }
    if {![llength [lsearch -all -regexp $lines {cap_}]]} { fail "the top level has no kit capacitor on [join $nets {, }]" }
    return $lines
}

# Model parameters from the block figures, each a {real imaginary} pair at
# the filter's f0 at the corner (rc_low at 10 kHz). In-phase parts set gains and
# conductances, quadrature parts of the node admittances add to C1 and C2.
proc model::parameters {gm diff mux out rc rc_low frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    foreach group [list $gm $diff $mux $out $rc $rc_low] {
        dict for {name pair} $group {
            if {[llength $pair] != 2 || ![measure::finite [lindex $pair 0]] || ![measure::finite [lindex $pair 1]]} {
                fail "$name is '$pair', not a real and imaginary pair"
            }
        }
    }
    set resistance [expr {1.0 / [lindex [dict get $rc_low yx_rc] 0]}]
    if {$resistance <= 0} { fail "R reads $resistance ohm" }

    # node admittances without R
    set gz 0.0
    set bz 0.0
    foreach {group name} [list $gm yz_gm $diff yz_diff $mux yz_mux $rc yz_rc] {
        lassign [dict get $group $name] real imaginary
        set gz [expr {$gz + $real}]
        set bz [expr {$bz + $imaginary}]
    }
    lassign [dict get $rc yx_rc] gx bx
    set gx [expr {$gx - 1.0 / $resistance}]
    foreach {group name} [list $gm yx_gm $mux yx_mux] {
        lassign [dict get $group $name] real imaginary
        set gx [expr {$gx + $real}]
        set bx [expr {$bx + $imaginary}]
    }
    if {$bz <= 0 || $bx <= 0} { fail "node Z or X is not capacitive at $frequency Hz" }

    set result [dict create GM [lindex [dict get $gm gm] 0]]
    foreach name {alpha_p alpha_n alpha_pc alpha_nc} { dict set result [string toupper $name] [lindex [dict get $diff $name] 0] }

    # a phase lag at f0 as a time constant, none for a lead
    foreach {name group figure} [list T_GM $gm gm T_P $diff alpha_p T_N $diff alpha_n] {
        lassign [dict get $group $figure] real imaginary
        dict set result $name [expr {$imaginary < 0 && $real > 0 ? -$imaginary / $real / $omega : 0.0}]
    }
    dict set result RP [lindex [dict get $diff zp] 0]
    dict set result RN [lindex [dict get $diff zn] 0]
    dict set result RZ [expr {$gz == 0 ? 1e15 : 1.0 / $gz}]
    dict set result RX [expr {$gx == 0 ? 1e15 : 1.0 / $gx}]
    dict set result R $resistance
    dict set result C1 [expr {$bx / $omega}]
    dict set result C2 [expr {$bz / $omega}]
    foreach name {a_p a_x a_x2 a_xn a_zn} { dict set result [string toupper $name] [lindex [dict get $mux $name] 0] }
    dict set result G_OUTP [lindex [dict get $out g_outp] 0]
    dict set result G_OUTN [lindex [dict get $out g_outn] 0]
    return $result
}

# Parameter include for the model's testbench
proc model::svh {parameters note} {
    set text "// $note\n"
    dict for {name value} $parameters {
        append text [format "localparam real %s = %.9e;\n" $name $value]
    }
    append text "localparam real STEP_NS = 1.0;\n"
    return $text
}

# Frequencies from low to high, a number a decade
proc model::grid {low high per_decade} {
    set freqs {}
    for {set i 0} {1} {incr i} {
        set frequency [expr {$low * pow(10.0, double($i) / $per_decade)}]
        if {$frequency > $high * (1 + 1e-9)} break
        lappend freqs $frequency
    }
    return $freqs
}

# Compile the model and its testbench against a parameter include. Icarus
# looks for an include in the working folder before the -I folders, so it
# compiles from the include's own folder.
proc model::compile {root svh} {
    set folder [file normalize [file dirname $svh]]
    set image [file join $folder risquad_model_tb.vvp]
    set here [pwd]
    cd $folder
    set failed [catch {exec iverilog -g2012 -I $folder -o $image \
            [file join $root rtl risquad_ctrl.sv] [file join $root model risquad_model.sv] \
            [file join $root model risquad_model_tb.sv] 2>@1} message]
    cd $here
    if {$failed} { fail "iverilog failed: $message" }
    return $image
}

# Sine response of the model at each frequency, a dict of columns
proc model::response {root svh code freqs {options {}}} {
    set image [compile $root $svh]
    set folder [file dirname $svh]
    set list [file join $folder model_freqs_$code.txt]
    set out [file join $folder model_response_$code.txt]
    set handle [open $list w]
    foreach frequency $freqs { puts $handle [format %.9e $frequency] }
    close $handle
    file delete $out
    if {[catch {exec vvp -n $image +sel=$code +list=$list +out=$out {*}$options 2>@1} message]} {
        fail "vvp failed: $message"
    }
    set result [read_response $out [llength $freqs]]
    foreach side {p n} { dict set result ph_$side [unwrap [dict get $result ph_$side]] }
    return $result
}

# Phase in radians made continuous along the sweep
proc model::unwrap {phases} {
    set pi [expr {acos(-1)}]
    set result {}
    set offset 0.0
    set last {}
    foreach phase $phases {
        if {$last ne {}} {
            set step [expr {$phase + $offset - $last}]
            while {$step > $pi} { set offset [expr {$offset - 2.0 * $pi}]; set step [expr {$step - 2.0 * $pi}] }
            while {$step < -$pi} { set offset [expr {$offset + 2.0 * $pi}]; set step [expr {$step + 2.0 * $pi}] }
        }
        set last [expr {$phase + $offset}]
        lappend result $last
    }
    return $result
}

proc model::read_response {path count} {
    if {![file readable $path]} { fail "no model response $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != $count} { fail "$path holds [llength $lines] rows, not $count" }
    set result [dict create frequency {} mag_p {} ph_p {} mag_n {} ph_n {}]
    foreach line $lines {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 5} { fail "$path: '$line' is not five numbers" }
        foreach name {frequency mag_p ph_p mag_n ph_n} value $values {
            if {![measure::finite $value]} {
                fail "$path: '$value' is not a number"
            }
            dict lappend result $name $value
        }
    }
    return $result
}

# Bandpass f0 of the model at the peak of OUTP
proc model::sweep {root folder svh code freqs} {
    set response [response $root $svh $code $freqs]
    return [lindex [measure::peak [dict get $response frequency] [dict get $response mag_p]] 0]
}

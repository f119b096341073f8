#!/usr/bin/env tclsh
# Datasheet and README tables from one signoff run

package require json
package require csv
source [file join [file dirname [info script]] measure.tcl]

namespace eval sheet {
    variable corners {tt slow fast}
}

proc sheet::fail {message} {
    return -code error "datasheet: $message"
}

proc sheet::read_file {path} {
    if {![file readable $path]} { fail "no file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Plain keys of every block of one table in a configuration, such as spec
proc sheet::read_blocks {text table} {
    set blocks {}
    set block {}
    set inside 0
    set array ""
    foreach line [split $text \n] {
        set line [string trim $line]

        # gather an array written over several lines, up to its closing bracket
        if {$array ne ""} {
            if {$line eq "\]"} {
                set array ""
            } elseif {$line ne "" && ![string match #* $line]} {
                set item [string trimright $line ,]
                regexp {^"(.*)"$} $item -> item
                dict lappend block $array $item
            }
            continue
        }

        if {[string match {\[*} $line]} {
            if {$inside} { lappend blocks $block }
            set inside [expr {$line eq "\[\[$table\]\]"}]
            set block {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { fail "unreadable line '$line'" }
        if {$value eq "\["} {
            set array $key
            dict set block $key {}
            continue
        }
        if {[regexp {^"(.*)"$} $value -> inner]} { set value $inner }
        dict set block $key $value
    }
    if {$array ne ""} { fail "the array $array has no closing bracket" }
    if {$inside} { lappend blocks $block }
    return $blocks
}

# Rows of a configuration, each with its name and figure
proc sheet::read_rows {text} {
    set rows [read_blocks $text spec]
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} { fail "a row without a name or figure" }
    }
    return $rows
}

# values.csv: row name to a list of {where value unit netlist}
proc sheet::read_values {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "values table has the header '[lindex $lines 0]'" }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { fail "values line '$line' has [llength $fields] fields" }
        lassign $fields name where value unit netlist
        if {![measure::finite $value]} { fail "values line '$line' has no number" }
        dict lappend values $name [list $where $value $unit $netlist]
    }
    if {![dict size $values]} { fail "values table holds no rows" }
    return $values
}

# One corner's values of a row: the value, or the range of several
proc sheet::at_corner {entries corner} {
    set found {}
    foreach entry $entries {
        if {[lindex [split [lindex $entry 0] " ,"] 0] eq $corner} { lappend found [lindex $entry 1] }
    }
    if {![llength $found]} { return "" }
    set low [tcl::mathfunc::min {*}$found]
    set high [tcl::mathfunc::max {*}$found]
    if {[llength $found] == 1 || $low == $high} { return [number $low] }
    return "[number $low] to [number $high]"
}

proc sheet::number {value} {
    if {$value == round($value) && abs($value) < 1e6} { return [format %.0f $value] }
    set text [format %.4g $value]
    if {[string match *e* $text]} { set text [format %.3e $value] }
    return $text
}

# Whole number with thousands separated by commas
proc sheet::grouped {value} {
    set text [format %.0f $value]
    while {[regsub {^(-?\d+)(\d{3})} $text {\1,\2} text]} {}
    return $text
}

# Limit as the configuration gives it
proc sheet::limit {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        return "at least [dict get $row min]"
    } elseif {[dict exists $row max]} {
        return "at most [dict get $row max]"
    }
    return "none"
}

proc sheet::unit {unit} {
    return [string map {uA/V µA/V uA µA Ohm Ω pA/rtHz pA/√Hz deg °} $unit]
}

# Status of a row: signoff's verdict where it judged the row, else the row's
# own limits (stretch rows and printed figures)
proc sheet::status {row entries verdicts} {
    set name [dict get $row name]
    if {[dict exists $verdicts $name]} {
        lassign [dict get $verdicts $name] verdict pending
        if {$verdict eq "pass"} { return "met" }
        if {$pending} { return "open" }
        return "missed"
    }
    if {![llength $entries]} { return "not run" }
    if {![dict exists $row min] && ![dict exists $row max]} { return "printed" }
    set good 1
    foreach entry $entries {
        set value [lindex $entry 1]
        if {[dict exists $row min] && $value < [dict get $row min]} { set good 0 }
        if {[dict exists $row max] && $value > [dict get $row max]} { set good 0 }
    }
    set word [expr {$good ? "met" : "missed"}]
    return [expr {[dict exists $row stretch] ? "stretch, $word" : $word}]
}

# Which view a figure comes from
proc sheet::view {figure} {
    switch -glob -- $figure {
        model.* { return "model against the extracted core" }
        logic.* { return "RTL with the model" }
        reset.* { return "RTL and gate netlist" }
        flow.* { return "routed layout" }
        default { return "extracted core" }
    }
}

# Signoff's verdict on each judged row: name to {status pending}
proc sheet::verdicts {report} {
    set data [json::json2dict $report]
    if {![dict exists $data checks spec items]} { fail "the report has no spec check" }
    set verdicts {}
    foreach check {spec goals} {
        if {![dict exists $data checks $check items]} continue
        foreach item [dict get $data checks $check items] {
            dict set verdicts [dict get $item name] [list [dict get $item status] [dict exists $item pending]]
        }
    }
    return $verdicts
}

# Figures of a report, by name
proc sheet::figures {report} {
    set data [json::json2dict $report]
    if {![dict exists $data figures]} { fail "the report has no figures" }
    return [dict get $data figures]
}

# Area of each drawn cell from the report of the drawn configuration
proc sheet::drawn_areas {report} {
    set data [json::json2dict $report]
    if {![dict exists $data figures]} { fail "the drawn report has no figures" }
    set areas {}
    dict for {name value} [dict get $data figures] {
        if {[regexp {^(\w+)\.area_um2$} $name -> cell]} { dict set areas $cell $value }
    }
    if {![dict size $areas]} { fail "the drawn report gives no cell area" }
    return $areas
}

# Device area of a netlist: gate W*L of every MOS device, and W*L of every
# kit resistor and MIM capacitor, in um2
proc sheet::device_areas {netlist} {
    set areas [dict create gate 0.0 resistor 0.0 mim 0.0]
    regsub -all {\n\+} $netlist { } netlist
    foreach line [split $netlist \n] {
        if {![regexp -nocase {^x\S*\s.*\s(sky130_fd_pr__\w+)\s(.*)$} $line -> model parameters]} continue
        set given {}
        foreach word [regexp -all -inline {\S+=\S+} $parameters] {
            lassign [split $word =] key value
            dict set given [string tolower $key] $value
        }
        set w [expr {[dict exists $given w] ? [dict get $given w] : 0}]
        set l [expr {[dict exists $given l] ? [dict get $given l] : 0}]

        # xschem writes mult and m alike, so count one of them
        set count 1
        foreach key {m mult mf} {
            if {[dict exists $given $key]} { set count [dict get $given $key]; break }
        }
        if {![string is double -strict $w] || ![string is double -strict $l] || $w <= 0 || $l <= 0} {
            fail "no W and L in '$line'"
        }
        switch -glob -- $model {
            *fet* { set kind gate }
            *res* { set kind resistor }
            *cap_mim* { set kind mim }
            default { fail "no area kind for $model" }
        }
        dict set areas $kind [expr {[dict get $areas $kind] + $w * $l * $count}]
    }
    return $areas
}

# reStructuredText list table
proc sheet::rst_table {title widths header rows} {
    set text ".. list-table:: $title\n   :header-rows: 1\n   :widths: [join $widths]\n\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}]$cell\n
            set first 0
        }
    }
    return "$text\n"
}

proc sheet::markdown_table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows { append text "| [join $row { | }] |\n" }
    return $text
}

# Dynamic range of a 15 uA peak sine over an rms noise current in nA
proc sheet::dynamic_range {rms_na} {
    if {$rms_na <= 0} { fail "noise of $rms_na nA" }
    return [expr {20.0 * log10(15e-6 / sqrt(2.0) / ($rms_na * 1e-9))}]
}

proc sheet::main {argv} {
    variable corners
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/datasheet.tcl RUN_FOLDER DRAWN_RUN_FOLDER 'RUN NAME'"
        exit 2
    }
    lassign $argv run drawn run_name
    set root [file normalize [file join [file dirname [info script]] ..]]

    set rows [concat [read_rows [read_file [file join $root signoff risquad.limits.toml]]] \
        [read_rows [read_file [file join $root signoff risquad.toml]]]]
    set values [read_values [read_file [file join $run spec values.csv]]]
    set verdicts [verdicts [read_file [file join $run report.json]]]
    set drawn [drawn_areas [read_file [file join $drawn report.json]]]

    # Every row at each corner
    set table {}
    set readme {}
    foreach row $rows {
        set name [dict get $row name]
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set cells {}
        foreach corner $corners {
            set cell [at_corner $entries $corner]
            lappend cells [expr {$cell eq "" ? "—" : $cell}]
        }
        set about [dict get $row about]
        set unit [expr {[dict exists $row unit] ? [unit [dict get $row unit]] : ""}]
        set status [status $row $entries $verdicts]
        lappend table [concat [list $about [limit $row] $unit] $cells [list [view [dict get $row figure]] $status]]
        lappend readme [concat [list $about [limit $row] $unit] $cells [list $status]]
    }

    # Goals over all corners, from the run's figures
    set figures [figures [read_file [file join $run report.json]]]
    foreach goal [read_blocks [read_file [file join $root signoff risquad.limits.toml]] goal] {
        set name [dict get $goal figure]
        if {![dict exists $figures $name]} { fail "the run gives no figure $name" }
        dict set goal name $name
        dict set goal about "Goal $name ([dict get $goal value])"
        set status [status $goal {} $verdicts]
        set value [number [dict get $figures $name]]
        lappend table [list [dict get $goal about] [limit $goal] "" "$value over the corners" "" "" "extracted core" $status]
        lappend readme [list [dict get $goal about] [limit $goal] "" "$value over the corners" "" "" $status]
    }

    # Noise and dynamic range at each corner
    set noise {}
    foreach corner $corners {
        set density [at_corner [dict get $values noise_density] $corner]
        set rms [at_corner [dict get $values noise_integral] $corner]
        if {![string is double -strict $rms]} { fail "no single noise integral at $corner" }
        lappend noise [list $corner $density $rms [format %.1f [dynamic_range $rms]]]
    }

    # Area: drawn core from extraction, the rest from schematic devices
    set area_rows {}
    set core 0.0
    dict for {cell value} $drawn {
        lappend area_rows [list $cell "[grouped $value] µm²" "extracted layout, cell boundary"]
        set core [expr {$core + $value}]
    }
    set schematic 0.0
    foreach block {bias_cgm in_mux out_mirror} {
        set parts [device_areas [read_file [file join $root build xschem $block.spice]]]
        set area [expr {[dict get $parts gate] + [dict get $parts resistor] + [dict get $parts mim]}]
        lappend area_rows [list $block "[grouped $area] µm²" "schematic devices: gate [grouped [dict get $parts gate]], resistor [grouped [dict get $parts resistor]], MIM [grouped [dict get $parts mim]] µm²"]
        set schematic [expr {$schematic + $area}]
    }
    set top [device_areas [read_file [file join $root spice risquad.spice]]]
    lappend area_rows [list "C1 and C2" "[grouped [dict get $top mim]] µm²" "schematic devices: MIM"]
    lappend area_rows [list "R" "[grouped [dict get $top resistor]] µm²" "schematic devices: res_high_po body"]
    set drawn_devices 0.0
    foreach cell [dict keys $drawn] {
        set parts [device_areas [read_file [file join $root build xschem $cell.spice]]]
        set drawn_devices [expr {$drawn_devices + [dict get $parts gate] + [dict get $parts resistor] + [dict get $parts mim]}]
    }
    set ratio [expr {$core / $drawn_devices}]
    set total [expr {$core + $ratio * $schematic + [dict get $top mim] + [dict get $top resistor]}]

    # Write the datasheet's tables
    set text ".. Generated by tools/datasheet.tcl from the signoff run named below. Do not edit.\n\n"
    append text "The figures below come from $run_name.\n\n"
    append text [rst_table "Every row at each corner" {24 12 7 11 11 11 14 10} \
        {Row Limit Unit tt slow fast View Status} $table]
    append text [rst_table "Output noise, bandpass, extracted core" {10 30 30 30} \
        [list Corner "Density at f0 (pA/√Hz)" "10 kHz to 20 MHz (nA rms)" "Dynamic range, 15 µA peak (dB)"] $noise]
    append text [rst_table "Area" {30 20 50} {Part Area Source} $area_rows]
    append text [format "The drawn core takes %s µm², %.1f times the area of its own schematic devices. The other blocks' devices take %s µm² before spacing, guard rings and wiring. Scaled by the core's ratio, and with C1, C2 and R added as drawn plates, the whole IP comes to about %s µm² (an estimate, not a drawn figure).\n" \
        [grouped $core] $ratio [grouped $schematic] [grouped [expr {round($total / 1000.0) * 1000}]]]
    set handle [open [file join $root doc datasheet_tables.rst] w]
    puts -nonewline $handle $text
    close $handle
    puts "datasheet: wrote doc/datasheet_tables.rst, [llength $table] rows"

    # Replace the README's results table
    set path [file join $root README.md]
    set readme_text [read_file $path]
    set begin "<!-- results: generated by tools/datasheet.tcl -->"
    set end "<!-- end of results -->"
    set first [string first $begin $readme_text]
    set last [string first $end $readme_text]
    if {$first < 0 || $last < $first} { fail "README.md has no results markers" }
    set block "$begin\n\nThe figures below come from $run_name.\n\n[markdown_table {Row Limit Unit tt slow fast Status} $readme]\n$end"
    set readme_text [string replace $readme_text $first [expr {$last + [string length $end] - 1}] $block]
    set handle [open $path w]
    puts -nonewline $handle $readme_text
    close $handle
    puts "datasheet: rewrote the results table of README.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

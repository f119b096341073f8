# CDTA core drawing helpers

# Note a size from the schematic, W and L (um), and the fingers each device is split into
proc size {name W L {fingers 1}} {
    set ::w($name) [expr {round(200.0 * $W / $fingers) / 200.0}]
    set ::l($name) $L
}

# Open the cell and set out its metal3 trunk columns, farthest first; return the x where rows start.
# Nets whose rows do not overlap share a column, written a|b.
proc begin {name columns} {
    global cell made trunk_x
    set cell $name
    set made {}
    drc off
    snap internal
    load $cell
    set i 0
    foreach column $columns {
        foreach net [split $column |] { lappend trunk_x($net) [expr {0.6 + 0.65 * $i}] }
        incr i
    }
    return [expr {0.65 * [llength $columns] + 1.2}]
}

# Convert um to Magic's 5 nm grid
proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Paint minimum vias centred on a point
proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }

# Drop a via onto a track and note how far the track must reach
proc drop {x y {via via1}} {
    global reach
    $via $x $y
    lappend reach($y) $x
}

# Make a kit device once for each set of parameters.
# The generator names a cell by a short hash of its parameters, and where two sets share a hash
# it paints the second device into the first cell, so every new cell is renamed at once.
proc device {model args} {
    global cell made
    set key [list $model {*}$args]
    if {![dict exists $made $key]} {
        set name [magic::gencell_makecell sky130::$model {*}$args]
        set unique ${cell}_[string range $model 14 end]_[dict size $made]
        cellname rename $name $unique
        dict set made $key $unique
        load $cell
    }
    return [dict get $made $key]
}

# Place a transistor with its diffusion centred on x y.
# Without a bottom gate contact the diffusion sits 0.155 um (nfet) or 0.18 um (pfet) below the cell origin.
proc place {model w l nf x y} {
    set lift [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    set name [device $model w $w l $l nf $nf guard 0 botc 0]
    getcell $name child 0 0 parent [um $x] [um [expr {$y + $lift}]]
}

# Start a row, with metal2 S/D tracks below the devices and gate tracks above
proc row {ybot height gates sds} {
    global row
    array unset row
    set row(sds) $sds
    set row(gates) $gates
    set row(y) [expr {round(($ybot + 0.15 + ([llength $sds] - 1) * 0.5 + 0.75 + $height / 2.0) * 100) / 100.0}]
    set i 0
    foreach net $sds {
        set row(sd,$net) [expr {$row(y) - $height / 2.0 - 0.75 - $i * 0.5}]
        incr i
    }
    set i 0
    foreach net $gates {
        set row(g,$net) [expr {$row(y) + $height / 2.0 + 0.95 + $i * 0.5}]
        incr i
    }
    set row(bottom) $ybot
    set row(height) $height
    set row(top) [expr {$row(y) + $height / 2.0 + 0.95 + ([llength $gates] - 1) * 0.5 + 0.15}]
}

# Take the next device slot along the row
proc slot {nf l} {
    global cursor
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    set x [expr {$cursor + $width / 2.0}]
    set cursor [expr {$cursor + $width + 0.3}]
    return $x
}

# Place one unit of a size from the table, gate fingers up to their track and S/D columns down to theirs
proc unit {model size nf gate nets} {
    global row w l
    set x [slot $nf $l($size)]
    set y $row(y)
    place $model $w($size) $l($size) $nf $x $y
    set pitch [expr {$l($size) + 0.29}]
    set pad [expr {$y + $w($size) / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    for {set f 0} {$gate ne "" && $f < $nf} {incr f} {
        set xg [expr {$x + ($f - ($nf - 1) / 2.0) * $pitch}]
        set ty $row(g,$gate)
        rect m1 [expr {$xg - 0.13}] [expr {$pad - 0.05}] [expr {$xg + 0.13}] [expr {$ty + 0.16}]
        drop $xg $ty
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set ty $row(sd,[lindex $nets $k])
        rect m1 [expr {$xc - 0.13}] [expr {$ty - 0.16}] [expr {$xc + 0.13}] [expr {$y - $w($size) / 2.0 + 0.1}]
        drop $xc $ty
    }
    return $x
}

# Place a dummy, its gate strapped to its columns on metal1 and all on the rail
proc dummy {model size nf rail} {
    global row w l
    set x [unit $model $size $nf "" [lrepeat [expr {$nf + 1}] $rail]]
    set half [expr {$nf * ($l($size) + 0.29) / 2.0 + 0.115}]
    set top [expr {$row(y) + $w($size) / 2.0}]
    set pad [expr {$top + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    rect m1 [expr {$x - $half}] [expr {$top - 0.3}] [expr {$x + $half}] [expr {$pad + 0.115}]
}

# Start a group of devices at x
proc group {x} {
    global start cursor
    set start $x
    set cursor [expr {$x + 1.0}]
}

# Close the group in a guard ring, tied to a track of the row at its left side
proc ring {kind net} {
    global row start cursor end
    set end [expr {$cursor - 0.3}]
    set x1 [expr {round($start * 100) / 100.0}]
    set x2 [expr {round(($end + 1.0) * 100) / 100.0}]
    set y1 [expr {round(($row(bottom) - 0.55) * 100) / 100.0}]
    set y2 [expr {round(($row(top) + 0.55) * 100) / 100.0}]
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    box values [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types \
        {full_metal 1 viagl 100 viagr 100}]
    rect m1 [expr {$x1 - 0.13}] [expr {$row(sd,$net) - 0.3}] [expr {$x1 + 0.13}] [expr {$row(sd,$net) + 0.3}]
    drop $x1 $row(sd,$net)
}

# Draw the row's tracks from their trunks to their last via.
# A vss track named vss/N is a shield with no devices on it, drawn the whole length of the row.
proc tracks {} {
    global row trunk_x taps reach
    set names {}
    set span {}
    foreach kind {sd g} {
        foreach name [expr {$kind eq "sd" ? $row(sds) : $row(gates)}] {
            lappend names $kind $name
            if {[info exists reach($row($kind,$name))]} { lappend span {*}$reach($row($kind,$name)) }
        }
    }
    set span [lsort -real $span]
    set span [list [lindex $span 0] [lindex $span end]]
    foreach {kind name} $names {
        set net [lindex [split $name /] 0]
        set y $row($kind,$name)
        set xs [lsort -real [expr {[info exists reach($y)] ? $reach($y) : $span}]]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        if {[info exists trunk_x($net)]} {
            foreach x $trunk_x($net) {
                set x1 [expr {min($x1, $x - 0.35)}]
                lappend taps($net,$x) $y
            }
        }
        rect m2 $x1 [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
    }
}

# Draw the trunks, with a via to every track of their net, and label each net once at the foot
proc trunks {columns labels} {
    global trunk_x taps
    foreach column $columns {
        foreach net [split $column |] {
            foreach x $trunk_x($net) {
                set ys [lsort -real $taps($net,$x)]
                rect m3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.36}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.36}]
                foreach y $ys { via2 $x $y }
                if {$net in $labels && $x == [lindex $trunk_x($net) 0]} {
                    box values [um [expr {$x - 0.17}]] [um [expr {[lindex $ys 0] - 0.3}]] \
                        [um [expr {$x + 0.17}]] [um [expr {[lindex $ys 0] + 0.3}]]
                    label $net c metal3
                }
            }
        }
    }
}

# Save the cell and its devices, and leave Magic
proc finish {} {
    global cell made
    file mkdir build/mag
    cd build/mag
    writeall force $cell {*}[dict values $made]
    puts "$cell: wrote build/mag/$cell.mag"
    quit -noprompt
}

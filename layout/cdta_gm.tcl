# cdta_gm layout

source [file join [file dirname [info script]] draw.tcl]

# Sizes as drawn in the schematic, W and L (um), and the fingers each device is split into
size xdi           16     2     2
size tail          15.85  2     2   ;# xt1..xt6
size pair          10.4   2     4   ;# xpz, xpv, four one-finger units each
size xqb           16     2     2
size xqd           8      2     2
size fold          40     2     8   ;# xsz, xsv, four two-finger units each
size fold_cascode  24     0.5   4   ;# xcz, xcv
size pull          12     0.5   2   ;# xnd, xns, two one-finger units each
size pull_cascode  12     1     2   ;# xncd, xncs, two one-finger units each
size xbp           8      2
size xbc           1.2    2
size xbn           4      2
size xbnd          0.9    2

set cell cdta_gm
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt

# Trunk columns on metal3 left of the rows, farthest first. Nets whose rows do not overlap share a column.
# vdd and the pfet bias nets sit at the far left, and vss trunks part the fold nodes, nd and x.
set columns {vdd|ibias pcas pb vss fz ncas fv vss nd vss x tail z vref}
set labels {vdd vss z vref x ibias tail nd}
set x0 [begin $cell $columns]

# Place the tail units and bias copies around the bias diode
row 1.5 [expr {max($w(tail), $w(xdi), $w(xqb), $w(xbp))}] {ibias} {vss pb pcas ibias tail}
group $x0
dummy $nfet tail 2 vss
unit $nfet xqb 2 ibias {vss pb vss}
for {set i 0} {$i < 3} {incr i} { unit $nfet tail 2 ibias {vss tail vss} }
unit $nfet xdi 2 ibias {vss ibias vss}
for {set i 0} {$i < 3} {incr i} { unit $nfet tail 2 ibias {vss tail vss} }
unit $nfet xbp 1 ibias {vss pcas}
dummy $nfet tail 2 vss
ring p vss
tracks
puts "$cell: tail row placed"

# Place the input pair as ABBA twice, each unit turned against its neighbour
set height [expr {max($w(pair), $w(pull), $w(pull_cascode), $w(xbnd))}]
row [expr {$row(top) + 1.7}] $height {vref z ncas nd} {vss tail fz ncas fv sd sx nd vss/1 x}
group $x0
dummy $nfet pair 1 vss
foreach side {a b b a a b b a} turn {0 1 0 1 0 1 0 1} {
    set gate [expr {$side eq "a" ? "z" : "vref"}]
    set drain [expr {$side eq "a" ? "fz" : "fv"}]
    unit $nfet pair 1 $gate [expr {$turn ? [list tail $drain] : [list $drain tail]}]
}
dummy $nfet pair 1 vss
ring p vss

# Place the pull mirror beside the pair
group [expr {$end + 2.6}]
dummy $nfet pull 1 vss
unit $nfet pull 1 nd {vss sd}
unit $nfet pull 1 nd {sx vss}
unit $nfet pull 1 nd {vss sx}
unit $nfet pull 1 nd {sd vss}
dummy $nfet pull 1 vss
ring p vss

# Place the pull cascodes and the ncas diode
group [expr {$end + 2.6}]
dummy $nfet pull_cascode 1 vss
unit $nfet pull_cascode 1 ncas {sd nd}
unit $nfet pull_cascode 1 ncas {x sx}
unit $nfet pull_cascode 1 ncas {sx x}
unit $nfet pull_cascode 1 ncas {nd sd}
dummy $nfet pull_cascode 1 vss
unit $nfet xbnd 1 ncas {ncas vss}
ring p vss
tracks
puts "$cell: pair and pull mirror row placed"

# Place the fold sources as ABBA around the pb diode
set height [expr {max($w(fold_cascode), $w(fold), $w(xqd), $w(xbn), $w(xbc))}]
row [expr {$row(top) + 2.6}] $height {pb pcas} {vdd pb pcas vss/1 fz ncas fv vss/2 nd vss/3 x}
group $x0
unit $pfet xbn 1 pb {vdd ncas}
dummy $pfet fold 2 vdd
foreach side {z v v z} { unit $pfet fold 2 pb [list vdd f$side vdd] }
unit $pfet xqd 2 pb {vdd pb vdd}
foreach side {z v v z} { unit $pfet fold 2 pb [list vdd f$side vdd] }
dummy $pfet fold 2 vdd
unit $pfet xbc 1 pcas {vdd pcas}
ring n vdd

# Place each fold cascode in a well of its own, because its body is tied to its source
foreach source {fz fv} drain {nd x} {
    group [expr {$end + 3.6}]
    unit $pfet fold_cascode 4 pcas [list $source $drain $source $drain $source]
    ring n $source
}
tracks
puts "$cell: fold row placed"

trunks $columns $labels
finish

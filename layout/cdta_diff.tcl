# cdta_diff layout

source [file join [file dirname [info script]] draw.tcl]

# Sizes as drawn in the schematic, W and L (um), and the fingers each device is split into
size enable        1     0.15      ;# XMenp
size switch        0.5   0.15      ;# XMenn and the power-down switches
size sink          4     2         ;# XMbias, XMbld, XMcps
size sink_pair     8     2     2   ;# XMsp1..3, XMsn1..3
size load          8     1         ;# XMbdi, XMcns, XMlp, XMln
size XMcpd         2.2   1
size XMcnd         10    0.5   2
size common_gate   16    0.5   2   ;# XMcgp, XMcgn
size booster       4     0.5       ;# XMbp, XMbn
size cascode       240   1     8   ;# XMpci, XMpco, XMqci, XMqcz, XMqcc, four two-finger units each
size top           64    1.6   2   ;# XMpmi, XMpmo, XMqmi, XMqmz, XMqmc, two units each
size copy_cascode  60    0.5   4   ;# XMnci, XMncz, XMncc, two two-finger units each
size copy          120   2     8   ;# XMnmi, XMnmz, XMnmc, four two-finger units each

# Poly resistors and MIM caps, W and L as in the schematic (um)
size XRcn          0.69  56
size XRpi          0.35  1
size XRqi          0.35  1
size XRni          0.35  0.75
size XCcp          8     8
size XCcn          5     5
size XCcn2         28    36

set cell cdta_diff
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# Trunk columns on metal3 left of the rows, farthest first. Nets whose rows do not overlap share a column.
# Every signal trunk has vss or a quiet bias net beside it, never vdd or a net that follows vdd,
# because a few fF there couple the supply into the output.
set columns {sqc|cnd sqz|p sqi|ibias spo|n spi vdd en pb vcp vss dp enb dn vss z|gp vcn zc|gn vss dcp}
set labels {vdd vss en p n z zc ibias gp gn dp dn dcp}
set x0 [begin $cell $columns]

# Take the next slot of a given width along the row
proc skip {width} {
    global cursor
    set x [expr {$cursor + $width / 2.0}]
    set cursor [expr {$cursor + $width + 0.6}]
    return $x
}

# Draw a well tap column between units, strapped down to a track.
# A long finger would otherwise sit more than 15 um from every tap (LU.3).
proc tap {net} {
    global row cursor
    set x [expr {$cursor + 0.185}]
    set cursor [expr {$x + 0.485}]
    set h [expr {$row(height) - 0.4}]
    box values [um $x] [um $row(y)] [um $x] [um $row(y)]
    sky130::draw_contact 0 $h 0.12 0.08 0.17 nsd nsc li vert
    box values [um [expr {$x - 0.085}]] [um [expr {$row(y) - $h / 2.0 + 0.1}]] \
        [um [expr {$x + 0.085}]] [um [expr {$row(y) + $h / 2.0 - 0.1}]]
    sky130::mcon_draw vert
    rect m1 [expr {$x - 0.13}] [expr {$row(sd,$net) - 0.16}] [expr {$x + 0.13}] [expr {$row(y) - $h / 2.0 + 0.2}]
    drop $x $row(sd,$net)
}

# Make a poly resistor of a size from the table, its model named by its width
proc poly {size} {
    global w l
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w($size)]]
    return [device $model w $w($size) l $l($size)]
}

# Place an upright poly resistor in its own ring, top end to a gate track, bottom end to an S/D track
proc resistor {size top bottom} {
    global row w l
    set x [skip [expr {$w($size) + 1.3}]]
    getcell [poly $size] child 0 0 parent [um $x] [um $row(y)]
    set half [expr {$l($size) / 2.0 + 1.0}]
    rect m1 [expr {$x - 0.13}] [expr {$row(y) + $half}] [expr {$x + 0.13}] [expr {$row(g,$top) + 0.16}]
    drop $x $row(g,$top)
    rect m1 [expr {$x - 0.13}] [expr {$row(sd,$bottom) - 0.16}] [expr {$x + 0.13}] [expr {$row(y) - $half}]
    drop $x $row(sd,$bottom)
}

# Place a MIM cap, top plate up on metal4 to a gate track, bottom plate down on metal3 to an S/D track.
# The generator puts the plate 0.73 um left of the cell origin.
proc capacitor {size top bottom} {
    global row w l
    set x [skip [expr {$w($size) + 1.86}]]
    set name [device sky130_fd_pr__cap_mim_m3_1 w $w($size) l $l($size)]
    getcell $name child 0 0 parent [um $x] [um $row(y)]
    set xt [expr {$x - 0.73}]
    set ty $row(g,$top)
    rect m4 [expr {$xt - 0.5}] $row(y) [expr {$xt + 0.5}] [expr {$ty + 0.3}]
    rect m3 [expr {$xt - 0.3}] [expr {$ty - 0.3}] [expr {$xt + 0.3}] [expr {$ty + 0.3}]
    rect via3 [expr {$xt - 0.16}] [expr {$ty - 0.16}] [expr {$xt + 0.16}] [expr {$ty + 0.16}]
    drop $xt $ty via2
    set by $row(sd,$bottom)
    rect m3 [expr {$xt - 0.3}] [expr {$by - 0.3}] [expr {$xt + 0.3}] $row(y)
    drop $xt $by via2
}

# Place the nfet copy mirror as z c i i c z twice
row 1.5 [expr {max($w(copy), $w(copy_cascode))}] {gni dcp vcn enb} {vss sni snz snc dcp vss/1 z vss/2 zc}
group $x0
dummy $nfet copy 1 vss
foreach side {z c i i c z z c i i c z} {
    set gate [expr {$side eq "i" ? "gni" : "dcp"}]
    unit $nfet copy 2 $gate [list vss sn$side vss]
}
dummy $nfet copy 1 vss
ring p vss

# Place the copy cascodes as z c i i c z
group [expr {$end + 2.6}]
dummy $nfet copy_cascode 1 vss
foreach side {z c i i c z} drain {z zc dcp dcp zc z} {
    unit $nfet copy_cascode 2 vcn [list sn$side $drain sn$side]
}
dummy $nfet copy_cascode 1 vss
ring p vss

# Place the dcp power-down switch and the copy mirror lead resistor
group [expr {$end + 2.6}]
unit $nfet switch 1 enb {dcp vss}
ring p vss
set cursor [expr {$end + 1.4}]
resistor XRni gni dcp

# Reach the vcn gate track into the trunk field, for the foot of XRcn
set resistor_x 6.0
set resistor_bottom $row(g,vcn)
drop $resistor_x $resistor_bottom
tracks
puts "$cell: copy mirror row placed"

# Place the cascodes of both branches in one array, the n units as z c i i c z at each end and the p units
# as i o o i twice in the middle, so that both sets share the centre, with a well tap either side of the p units.
# The dp track is kept beside dcp because its coupling into the copy mirror offsets that of dp to vss.
# A vss track between them raised the supply coupling to the output.
row [expr {$row(top) + 2.6}] $w(cascode) {vcp} {vdd spi spo sqi sqz sqc dn vss/1 dp dcp vss/2 z vss/3 zc}
set well_bottom $row(bottom)
group $x0
dummy $plvt cascode 2 vdd
foreach side {z c i i c z - pi po po pi pi po po pi - z c i i c z} {
    if {$side eq "-"} {
        tap vdd
        continue
    }
    set drain [dict get {z z c zc i dn pi dp po dcp} $side]
    set source [expr {[string index $side 0] eq "p" ? "s$side" : "sq$side"}]
    unit $plvt cascode 2 vcp [list $source $drain $source]
}
dummy $plvt cascode 2 vdd
ring n vdd
set cascode_right $end
set cascode_top $row(top)
tracks
puts "$cell: cascode row placed"

# Place the p mirror tops as i o o i, with a well tap in the middle
set height [expr {max($w(top), $w(load), $w(XMcpd), $w(enable))}]
row [expr {$row(top) + 1.9}] $height {dp gpi gqi dn pb vcp en vcn} \
    {vdd spi spo sqi sqz sqc pb vcp vss/1 gp enb dp vss/2 gn vcn dn}
group $x0
dummy $plvt top 1 vdd
foreach side {i o - o i} turn {0 1 - 0 1} {
    if {$side eq "-"} {
        tap vdd
        continue
    }
    set gate [expr {$side eq "i" ? "gpi" : "dp"}]
    unit $plvt top 1 $gate [expr {$turn ? [list vdd sp$side] : [list sp$side vdd]}]
}
dummy $plvt top 1 vdd
ring n vdd

# Place the n mirror tops as z c i i c z, with a well tap in the middle
group [expr {$end + 1.8}]
dummy $plvt top 1 vdd
foreach side {z c i - i c z} turn {0 1 0 - 1 0 1} {
    if {$side eq "-"} {
        tap vdd
        continue
    }
    set gate [expr {$side eq "i" ? "gqi" : "dn"}]
    unit $plvt top 1 $gate [expr {$turn ? [list vdd sq$side] : [list sq$side vdd]}]
}
dummy $plvt top 1 vdd
ring n vdd

# Place the booster loads about the pb diode
group [expr {$end + 1.8}]
dummy $pfet load 1 vdd
foreach drain {gp pb gn vcn} { unit $pfet load 1 pb [list $drain vdd] }
dummy $pfet load 1 vdd
ring n vdd

# Place the pfet cascode bias diode, the enable inverter's pfet and the pfet power-down switches
group [expr {$end + 1.8}]
unit $plvt XMcpd 1 vcp {vcp vdd}
set cursor [expr {$cursor + 0.5}]
unit $pfet enable 1 en {enb vdd}
foreach drain {pb vcp dp dn} { unit $pfet switch 1 en [list $drain vdd] }
ring n vdd

# Join the pfet rows in one well
set top_right $end
rect nwell [expr {$x0 - 0.4}] [expr {$well_bottom - 0.95}] [expr {$cascode_right + 1.4}] [expr {$cascode_top + 0.95}]
rect nwell [expr {$x0 - 0.4}] [expr {$cascode_top - 0.95}] [expr {$top_right + 1.4}] [expr {$row(top) + 0.95}]

# Place the mirror lead resistors and the vcn cap clear of the well
set cursor [expr {$top_right + 3.0}]
resistor XRpi gpi dp
resistor XRqi gqi dn
set cursor [expr {$cursor + 1.4}]
capacitor XCcn2 vcn vss/1
tracks
puts "$cell: mirror top row placed"

# Place the sink units of both inputs, with the bias copies, in common centroid about the bias diode
set height [expr {max($w(common_gate), $w(sink_pair), $w(booster), $w(XMcnd), $l(XCcp))}]
row [expr {$row(top) + 2.6}] $height {ibias p gp cnd gn n enb en} {vss pb vcp dp dn ibias p gp cnd gn n enb vcn}
group $x0
dummy $nfet sink 1 vss
set turn 0
foreach drain {p n pb n ibias p vcp p n} {
    if {$drain in {p n}} {
        unit $nfet sink_pair 2 ibias [list vss $drain vss]
    } else {
        unit $nfet sink 1 ibias [expr {$turn ? [list vss $drain] : [list $drain vss]}]
        set turn [expr {!$turn}]
    }
}
dummy $nfet sink 1 vss
ring p vss

# Place the common-gate inputs and boosters mirrored about the centre, then the cascode bias diode
group [expr {$end + 2.6}]
unit $nlvt common_gate 2 gp {p dp p}
unit $nlvt booster 1 p {gp vss}
unit $nlvt booster 1 n {vss gn}
unit $nlvt common_gate 2 gn {n dn n}
set cursor [expr {$cursor + 0.5}]
unit $nfet XMcnd 2 cnd {vss cnd vss}
ring p vss

# Place the enable inverter's nfet and the nfet power-down switches
group [expr {$end + 2.6}]
unit $nfet switch 1 en {enb vss}
foreach drain {ibias vcn gp gn} { unit $nfet switch 1 enb [list $drain vss] }
ring p vss

# Place the compensation caps, 1.5 um further apart than other slots to clear capm.11
set cursor [expr {$end + 1.4}]
capacitor XCcp gp vss
set cursor [expr {$cursor + 1.5}]
capacitor XCcn gn vss

# Stand XRcn upright in the trunk field, under the metal3 trunks, from the vcn gate track of the copy row
# to the cnd gate track of the input row
set resistor_top $row(g,cnd)
drop $resistor_x $resistor_top
tracks
puts "$cell: input row placed"
set half [expr {$l(XRcn) / 2.0 + 1.0}]
if {$resistor_top - $resistor_bottom < 2 * $half} { error "$cell: no room for XRcn in the trunk field ($resistor_bottom to $resistor_top)" }
set y [expr {round(($resistor_top + $resistor_bottom) * 100) / 200.0}]
getcell [poly XRcn] child 0 0 parent [um $resistor_x] [um $y]
rect m1 [expr {$resistor_x - 0.13}] [expr {$y + $half}] [expr {$resistor_x + 0.13}] [expr {$resistor_top + 0.16}]
rect m1 [expr {$resistor_x - 0.13}] [expr {$resistor_bottom - 0.16}] [expr {$resistor_x + 0.13}] [expr {$y - $half}]
puts "$cell: XRcn placed"

trunks $columns $labels
finish

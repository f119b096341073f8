#!/usr/bin/env tclsh
# Real-number model against the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools bench.tcl]
source [file join $root tools model.tcl]
namespace import bench::fail bench::read_text bench::write_text
set folder [bench::environment]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} { set $name $env($name) }

# Deck opening: corner, cells, supplies and the bench's reference current
proc opening {title} {
    global SIGNOFF_HEADER SIGNOFF_NETLIST
    return "* $title\n.include \"$SIGNOFF_HEADER\"\n.include \"$SIGNOFF_NETLIST\"\nVdd vdd 0 {vdd}\nVss vss 0 0\n"
}

# Bias block in a unit, every output that the unit does not use held at the
# voltage that it has in the whole filter, so each copy gets its own bias
proc bias {used} {
    global op
    set text "Xbias vdd vss vdd iref ib_diff ib_gm ib_mux ib_out vref bias_cgm\n"
    append text "Iref 0 iref dc 10u\nRref iref 0 10meg\nCref iref 0 1p\n"
    foreach output {ib_diff ib_gm ib_mux ib_out} {
        if {$output eq $used} {
            append text "Cwire_$output $output vss 20f\n"
        } else {
            append text "Vhold_$output $output 0 [dict get $op v_$output]\n"
        }
    }
    append text "Cwire_vref vref vss 20f\n"
    return $text
}

# Run a deck and read the table that it writes
proc run {name text} {
    global folder
    set deck [file join $folder $name.sp]
    write_text $deck $text
    puts "model: simulating $name"
    bench::ngspice $deck [file join $folder $name.log] $name
    return [measure::read_table [file join $folder $name.txt]]
}

# Real and imaginary part of each named current or voltage at one frequency
proc complex_at {table names frequency} {
    set freqs [measure::column $table frequency]
    set row -1
    foreach value $freqs {
        incr row
        if {abs($value - $frequency) <= 1e-6 * $frequency} break
    }
    if {abs([lindex $freqs $row] - $frequency) > 1e-6 * $frequency} { fail "no point at $frequency Hz in [dict get $table path]" }
    set result {}
    foreach name $names {
        dict set result $name [list [lindex [measure::column $table re_$name] $row] [lindex [measure::column $table im_$name] $row]]
    }
    return $result
}

# wrdata lines for real and imaginary parts
proc written {file vectors} {
    global folder
    set lets {}
    set names {}
    foreach {name vector} $vectors {
        lappend lets "let re_$name = real($vector)" "let im_$name = imag($vector)"
        lappend names re_$name im_$name
    }
    return "[join $lets \n]\nwrdata [file join $folder $file] [join $names]\n"
}

# Whole filter in bandpass: operating point and the response
set metered [bench::metered_top $root $folder {p n zc}]
set fixture [read_text [file join $root benches fixture.inc]]
regsub -line {^\.include .*risquad\.spice$} $fixture ".include \"$metered\"" fixture
regsub -line {^(Xdut .*) risquad$} $fixture {\1 risquad_metered} fixture
if {![string match "*risquad_metered*" $fixture] || ![string match "*$metered*" $fixture]} {
    fail "benches/fixture.inc no longer names risquad and its include as this bench expects"
}
set points {
    v_p v(xdut.p)  v_z v(xdut.z)  v_x v(xdut.x)  v_n v(xdut.n)  v_zc v(xdut.zc)
    v_ib_diff v(xdut.ib_diff)  v_ib_gm v(xdut.ib_gm)  v_ib_mux v(xdut.ib_mux)  v_ib_out v(xdut.ib_out)
    i_p i(v.xdut.vmeter_p)  i_n i(v.xdut.vmeter_n)  i_zc i(v.xdut.vmeter_zc)
}
set text "* model bench, whole filter in bandpass\n.include \"$SIGNOFF_HEADER\"\n.include \"$SIGNOFF_NETLIST\"\n.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1\n$fixture\n"
append text ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
set lets {}
foreach {name vector} $points { append text "let $name = $vector\n"; lappend lets $name }
append text "wrdata [file join $folder filter_op.txt] [join $lets]\n"
append text "ac dec 200 100k 40meg\nlet mag_p = mag(i(vout_p))\nwrdata [file join $folder filter.txt] mag_p\n.endc\n.end\n"
set response [run filter $text]
set op [model::read_row [file join $folder filter_op.txt] $lets]
set f0_circuit [dict get [measure::bandpass [measure::column $response frequency] [measure::column $response mag_p]] f0]
puts [format "model: whole filter f0 %.4f MHz" [expr {$f0_circuit / 1e6}]]

# Take the block figures at the whole filter's own f0 at this corner
set f_corner [format %.6g $f0_circuit]
puts "model: block figures at $f_corner Hz"

# Transconductor with its bias: gain into X held, admittance of X
set text [opening "model bench, cdta_gm"]
append text ".subckt gm_unit vdd vss z x\n[bias ib_gm]Xgm vdd vss z vref x ib_gm cdta_gm\n.ends gm_unit\n"
append text "Xgain vdd vss z1 x1 gm_unit\nVz1 z1 0 dc [dict get $op v_z] ac 1\nVx1 x1 0 dc [dict get $op v_x]\n"
append text "Xadmit vdd vss z2 x2 gm_unit\nVz2 z2 0 dc [dict get $op v_z]\nVx2 x2 0 dc [dict get $op v_x] ac 1\n"
append text ".control\nset wr_singlescale\nset wr_vecnames\nac lin 3 10k $f_corner\n"
append text [written gm.txt {gm i(vx1) yz_gm -i(vz1) yx_gm -i(vx2)}]
append text ".endc\n.end\n"
set gm [complex_at [run gm $text] {gm yz_gm yx_gm} $f_corner]

# Current differencing stage: tracking from p and n, terminal impedances, Z admittance
set text [opening "model bench, cdta_diff"]
append text ".subckt diff_unit vdd vss p n z zc\n[bias ib_diff]Xdiff vdd vss vdd p n z zc ib_diff cdta_diff\n"
append text "Cwire_p p vss 20f\nCwire_n n vss 20f\n.ends diff_unit\n"
foreach {unit ac_p ac_n ac_z} {1 1 0 0  2 0 1 0  3 0 0 1} {
    append text "Xdiff$unit vdd vss p$unit n$unit z$unit zc$unit diff_unit\n"
    append text "Ip$unit 0 p$unit dc [dict get $op i_p] ac $ac_p\nIn$unit 0 n$unit dc [dict get $op i_n] ac $ac_n\n"
    append text "Vz$unit z$unit 0 dc [dict get $op v_z] ac $ac_z\nVzc$unit zc$unit 0 dc [dict get $op v_zc]\n"
}
append text ".control\nset wr_singlescale\nset wr_vecnames\nac lin 3 10k $f_corner\n"
append text [written diff.txt {alpha_p i(vz1) alpha_n -i(vz2) alpha_pc i(vzc1) alpha_nc -i(vzc2) zp v(p1) zn v(n2) yz_diff -i(vz3)}]
append text ".endc\n.end\n"
set diff [complex_at [run diff $text] {alpha_p alpha_n alpha_pc alpha_nc zp zn yz_diff} $f_corner]

# Input mux: each copy alone into its node held, then X and Z admittance in bandpass
set text [opening "model bench, in_mux"]
append text ".subckt mux_unit vdd vss iin p x z c_p c_x c_x2 c_xn c_zn cb_p cb_x cb_x2 cb_xn cb_zn\n[bias ib_mux]"
append text "Xmux vdd vss iin p x z c_p c_x c_x2 c_xn c_zn cb_p cb_x cb_x2 cb_xn cb_zn ib_mux in_mux\n"
append text "Rsource iin 0 1meg\nCsource iin 0 2p\n.ends mux_unit\n"
set copies {p x x2 xn zn}
set units [concat $copies admit_x admit_z]
set vectors {}
foreach unit $units {
    set on [expr {[string match admit_* $unit] ? "xn" : $unit}]
    set levels {}
    foreach copy $copies { lappend levels [expr {$copy eq $on ? "vdd" : "0"}] }
    foreach copy $copies { lappend levels [expr {$copy eq $on ? "0" : "vdd"}] }
    set ac_in [expr {[lsearch $copies $unit] >= 0 ? 1 : 0}]
    append text "X$unit vdd vss iin_$unit p_$unit x_$unit z_$unit [join $levels] mux_unit\n"
    append text "Iin_$unit 0 iin_$unit dc 0 ac $ac_in\n"
    foreach node {p x z} {
        set ac [expr {$unit eq "admit_$node" ? 1 : 0}]
        append text "V${node}_$unit ${node}_$unit 0 dc [dict get $op v_$node] ac $ac\n"
    }
    switch -- $unit {
        p { lappend vectors a_p i(vp_p) }
        x - x2 - xn { lappend vectors a_$unit i(vx_$unit) }
        zn { lappend vectors a_zn i(vz_zn) }
        admit_x { lappend vectors yx_mux -i(vx_admit_x) }
        admit_z { lappend vectors yz_mux -i(vz_admit_z) }
    }
}
append text ".control\nset wr_singlescale\nset wr_vecnames\nac lin 3 10k $f_corner\n[written mux.txt $vectors]\n.endc\n.end\n"
set mux [complex_at [run mux $text] {a_p a_x a_x2 a_xn a_zn yx_mux yz_mux} $f_corner]

# Output mirrors into the bench's loads
set text [opening "model bench, out_mirror"]
append text "[bias ib_out]Xout vdd vss zc outp outn ib_out out_mirror\nCwire_zc zc vss 20f\n"
append text "Izc 0 zc dc [expr {-[dict get $op i_zc]}] ac 1\nVmid mid 0 {vdd/2}\n"
foreach side {p n} {
    append text "Vout_$side out$side out${side}_load 0\nXRload_$side out${side}_load mid vss sky130_fd_pr__res_high_po W=1 L=5\nCload_$side out${side}_load 0 1p\n"
}
append text ".control\nset wr_singlescale\nset wr_vecnames\nac lin 3 10k $f_corner\n"
append text [written out.txt {g_outp i(vout_p) g_outn i(vout_n)}]
append text ".endc\n.end\n"
set out [complex_at [run out $text] {g_outp g_outn} $f_corner]

# The top level's own R, C1, C2 and wire loads at X, N and Z, at the corner
set passives [model::passives [read_text [file join $root spice risquad.spice]] {x n z}]
set text [opening "model bench, passives"]
append text ".subckt passives x n z vss\n[join $passives \n]\n.ends passives\n"
append text "Xx xx nx zx 0 passives\nVx xx 0 dc [dict get $op v_x] ac 1\nVnx nx 0 dc [dict get $op v_n]\nVzx zx 0 dc [dict get $op v_z]\n"
append text "Xz xz nz zz 0 passives\nVxz xz 0 dc [dict get $op v_x]\nVnz nz 0 dc [dict get $op v_n]\nVz zz 0 dc [dict get $op v_z] ac 1\n"
append text ".control\nset wr_singlescale\nset wr_vecnames\nac lin 3 10k $f_corner\n"
append text [written passives.txt {yx_rc -i(vx) yz_rc -i(vz)}]
append text ".endc\n.end\n"
set table [run passives $text]
set rc [complex_at $table {yx_rc yz_rc} $f_corner]
set rc_low [complex_at $table {yx_rc} 1e4]

# Model parameters from the block figures
set parameters [model::parameters $gm $diff $mux $out $rc $rc_low $f_corner]
set svh [file join $folder model_params.svh]
write_text $svh [model::svh $parameters "generated by benches/model.tcl at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {?}}]"]
foreach {name value} $parameters { puts [format "model: %-9s %.6g" $name $value] }

# Model bandpass f0 from a sine sweep in Icarus, coarse then fine
set f_coarse [model::sweep $root $folder $svh 1 [model::grid 0.8e6 5e6 50]]
set f0_model [model::sweep $root $folder $svh 1 [model::grid [expr {$f_coarse / 1.06}] [expr {$f_coarse * 1.06}] 800]]
set error [expr {100.0 * ($f0_model - $f0_circuit) / $f0_circuit}]
puts [format "model: model f0 %.4f MHz, %+.3f %% from the whole filter" [expr {$f0_model / 1e6}] $error]

# Figures
puts [format "f0_circuit_mhz = %.6g" [expr {$f0_circuit / 1e6}]]
puts [format "f0_model_mhz = %.6g" [expr {$f0_model / 1e6}]]
puts [format "f0_err_pct = %.4g" [expr {abs($error)}]]
foreach {figure name scale} {
    gm_us GM 1e6  alpha_p ALPHA_P 1  alpha_n ALPHA_N 1  alpha_pc ALPHA_PC 1  alpha_nc ALPHA_NC 1
    t_gm_ns T_GM 1e9  t_p_ns T_P 1e9  t_n_ns T_N 1e9
    rp_ohm RP 1  rn_ohm RN 1  rz_mohm RZ 1e-6  rx_mohm RX 1e-6  r_kohm R 1e-3  c1_pf C1 1e12  c2_pf C2 1e12
    a_p A_P 1  a_x A_X 1  a_x2 A_X2 1  a_xn A_XN 1  a_zn A_ZN 1  g_outp G_OUTP 1  g_outn G_OUTN 1
} {
    puts [format "%s = %.6g" $figure [expr {[dict get $parameters $name] * $scale}]]
}

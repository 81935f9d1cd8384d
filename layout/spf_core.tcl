# spf_core layout: unit array over a strip of bias copies and DAC switches, from the kit's generators

drc off
load spf_core

# unit columns, left to right
# Mirror pairs about xu0 keep the master and every DAC bit centred, and each bit is spread over the array.
set columns {
    dummy dummy
    xm0 xu7 xu3 xm1 xu8 xu1 xm2 xu9 xm3 xu4 xu10 xm4 xref xu0 xleak
    xm5 xu11 xu5 xm6 xu12 xm7 xu2 xu13 xm8 xu6 xu14 xm9
    dummy dummy
}

# channel tracks, top to bottom
# The first seven take the array's drains, and every drain drop runs down past all seven.
set tracks {vbp ileak na d3 d2 d1 d0 vcp vcn nb icmp ipls out0 dump sel0 c3 c2 c1 c0 enb en g}
set drain_tracks 7
set track_top -10.5
set track_pitch 0.7

set ports {vdd vss ibias vcp icmp ipls ileak sel0 c3 c2 c1 c0 out0 dump}

# geometry helpers

proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Vias go in last, so no later metal paints over a cut.
proc via {layer x y} {
    lappend ::vias [list $layer $x $y]
}

proc vertical {net x y1 y2} {
    lappend ::verticals [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

# devices

proc params {w l} {
    set result [list w $w l $l nf 1 m 1 guard 1]
    if {$w < 0.2} {lappend result polycov 90 viagate 90}
    # On short devices the generator puts the gate bar too near the pads' metal (M1.b), so the poly contacts move out.
    if {$l < 1} {lappend result gate_to_polycont 0.36}
    return $result
}

# half sizes of the abutment box, through the guard ring's contact centres
proc half_size {kind w l} {
    global sizes
    set key "$kind $w $l"
    if {![info exists sizes($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$kind probe {*}[params $w $l]
        lassign [cellname property [instance list celldef probe] FIXED_BBOX] x1 y1 x2 y2
        select cell probe
        delete
        set sizes($key) [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
    }
    return $sizes($key)
}

proc put {name kind w l cx cy} {
    global device
    lassign [half_size $kind $w $l] hx hy
    box values [um [expr {$cx - $hx}]] [um [expr {$cy - $hy}]] [um [expr {$cx - $hx}]] [um [expr {$cy - $hy}]]
    magic::gencell sg13g2::sg13_lv_$kind $name {*}[params $w $l]
    set device($name) [list $cx $cy $hx $hy]
}

# Pads sit 0.51 um inside the ring's centre line, and gate bars 0.37 um inside it.
proc pad {name side} {
    lassign $::device($name) cx cy hx hy
    set sign [expr {$side eq "L" ? -1 : 1}]
    return [list [expr {$cx + $sign * ($hx - 0.51)}] $cy $sign]
}

proc bar {name {side top}} {
    lassign $::device($name) cx cy hx hy
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [list $cx [expr {$cy + $sign * ($hy - 0.37)}]]
}

# Every pad needs more metal than the generator gives it (M1.d and M2.d).
# The Metal1 patch widens only beyond the pad, where no gate bar is near.
proc patch {name side} {
    lassign $::device($name) cx cy hx hy
    lassign [pad $name $side] x y sign
    rect metal1 [expr {$x + $sign * 0.09}] [expr {$y - 0.2}] [expr {$x + $sign * 0.25}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - $sign * 0.1}] [expr {$y - 0.145}] [expr {$cx + $sign * $hx}] [expr {$y + 0.145}]
}

proc tie_pad {name side} {
    lassign $::device($name) cx cy hx hy
    lassign [pad $name $side] x y sign
    rect metal1 [expr {$x - $sign * 0.15}] [expr {$y - 0.105}] [expr {$cx + $sign * $hx}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - $sign * 0.1}] [expr {$y - 0.145}] [expr {$cx + $sign * $hx}] [expr {$y + 0.145}]
}

proc tie_gate {name} {
    lassign $::device($name) cx cy hx hy
    lassign [bar $name top] x top
    lassign [bar $name bottom] x bottom
    rect metal1 [expr {$cx - 0.15}] $top [expr {$cx + 0.15}] [expr {$cy + $hy}]
    rect metal1 [expr {$cx - 0.15}] $bottom [expr {$cx + 0.15}] [expr {$cy - $hy}]
}

proc dummy {name} {
    tie_pad $name L
    tie_pad $name R
    tie_gate $name
}

# Links leave a pad 0.06 um further out, to clear the gate bar of a 0.3 um device.
proc link_x {name side} {
    lassign [pad $name $side] x y sign
    return [expr {$x + $sign * 0.06}]
}

proc to_y {name side y} {
    lassign [pad $name $side] x ypad
    set xl [link_x $name $side]
    patch $name $side
    rect metal2 [expr {$xl - 0.1}] $ypad [expr {$xl + 0.1}] $y
}

proc vlink {upper side lower} {
    lassign [pad $lower $side] x y
    to_y $upper $side $y
    patch $lower $side
}

proc bus {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.15}]
}

proc zlink {upper lower y} {
    to_y $upper R $y
    to_y $lower L $y
    bus $y [link_x $upper R] [link_x $lower L]
}

# M3 strap over the top gate bars of one column; returns its top
proc gate_strap {net names offset} {
    set ys {}
    foreach name $names {
        lassign [bar $name top] x y
        via via2 [expr {$x + $offset}] $y
        lappend ys $y
    }
    set x [expr {$x + $offset}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    vertical $net $x $low $high
    return [list $x $high]
}

# stubs rise to a channel track, drops fall to one
proc stub {net x y {cut 1}} {
    if {$cut} {via via2 $x $y}
    lappend ::stubs [list $net $x $y up]
}

proc drop {net x y {cut 1}} {
    if {$cut} {via via2 $x $y}
    lappend ::stubs [list $net $x $y down]
}

proc pad_stub {net name side} {
    lassign [pad $name $side] x y
    patch $name $side
    stub $net $x $y
}

# small devices: every pin leaves the ring on Metal2 and rises outside it
proc lead {net name side} {
    lassign $::device($name) cx cy hx hy
    lassign [pad $name $side] x y sign
    set end [expr {$cx + $sign * ($hx + 0.45)}]
    patch $name $side
    rect metal2 [expr {$x - $sign * 0.1}] [expr {$y - 0.145}] [expr {$end + $sign * 0.15}] [expr {$y + 0.145}]
    stub $net $end $y
}

proc gate_lead {net name} {
    lassign $::device($name) cx cy hx hy
    lassign [bar $name top] x top
    lassign [bar $name bottom] x bottom
    set end [expr {$cy + $hy + 0.45}]
    rect metal2 [expr {$cx - 0.1}] $top [expr {$cx + 0.1}] [expr {$end + 0.15}]
    rect metal2 [expr {$cx - 0.1}] [expr {$bottom - 0.7}] [expr {$cx + 0.1}] $bottom
    stub $net $cx $end
}

proc ring_tie {name y} {
    lassign $::device($name) cx cy hx hy
    set edge [expr {$y > $cy ? $cy + $hy : $cy - $hy}]
    rect metal1 [expr {$cx - 0.3}] $edge [expr {$cx + 0.3}] $y
}

proc ring_link {x y1 y2} {
    rect metal1 [expr {$x - 0.095}] $y1 [expr {$x + 0.095}] $y2
}

set vias {}
set verticals {}
set stubs {}

# unit array
# Each column holds one unit: a dummy segment, the source stack xs1 to xs3, the cascode xc1 and xc2, and
# a second dummy. The stack zigzags, so each series node is a short Metal2 link at one side of the column.

set pitch 12.0
set last [expr {[llength $columns] - 1}]
set right [expr {$last * $pitch}]
set vbp_bar -7.0
set vcp_bar [expr {$right + 7.0}]
set rows {top 1.48 s1 0 s2 -1.48 s3 -2.96 c1 -4.96 c2 -6.96 bottom -8.31}
set shift 2.5

proc drain_net {unit} {
    switch -glob $unit {
        xm* {return vbp}
        xref {return na}
        xleak {return ileak}
    }
    set index [string range $unit 2 end]
    set bit 0
    while {(1 << ($bit + 1)) - 1 <= $index} {incr bit}
    return d$bit
}

set column 0
foreach unit $columns {
    set x [expr {$column * $pitch}]
    set name [expr {$unit eq "dummy" ? "dummy$column" : $unit}]
    dict with rows {
        put ${name}_top pmos 0.3 10 $x $top
        put ${name}_s1 pmos 0.3 10 $x $s1
        put ${name}_s2 pmos 0.3 10 $x $s2
        put ${name}_s3 pmos 0.3 10 $x $s3
        put ${name}_c1 pmos 0.15 10 $x $c1
        put ${name}_c2 pmos 0.15 5 [expr {$x + $shift}] $c2
        put ${name}_bottom pmos 0.15 5 [expr {$x + $shift}] $bottom
    }
    dummy ${name}_top
    dummy ${name}_bottom

    if {$unit eq "dummy"} {
        foreach part {s1 s2 s3 c1 c2} {dummy ${name}_$part}
    } else {
        tie_pad ${name}_s1 R
        vlink ${name}_s1 L ${name}_s2
        vlink ${name}_s2 R ${name}_s3
        vlink ${name}_s3 L ${name}_c1
        vlink ${name}_c1 R ${name}_c2
        patch ${name}_c2 L
        foreach part {s1 s2 s3 c1} {
            lassign [bar ${name}_$part] bx by
            foreach offset {-3 0 3} {via via2 [expr {$bx + $offset}] $by}
        }
        lassign [bar ${name}_c2] bx by
        foreach offset {-1 1} {via via2 [expr {$bx + $offset}] $by}
    }

    # drain drop, the same in every column
    lassign [pad ${name}_c2 L] dx dy
    set cut [expr {$dy - 0.45}]
    rect metal2 [expr {$dx - 0.1}] [expr {$dy - 0.145}] [expr {$dx + 0.1}] [expr {$cut - 0.145}]
    drop [expr {$unit eq "dummy" ? "vdd" : [drain_net $unit]}] $dx $cut

    # ring joints inside the column
    dict with rows {
        ring_link [expr {$x - 5.715}] [expr {$s3 - 0.74}] [expr {$c1 + 0.675}]
        ring_link [expr {$x + 5.715}] [expr {$s3 - 0.74}] [expr {$c1 + 0.675}]
        ring_link [expr {$x + 5.73}] [expr {$c1 - 0.675}] [expr {$c2 + 0.675}]
    }
    incr column
}

# one n-well, with its ring lines joined across the columns and out to both end bars
dict with rows {
    set ring_lines [list \
        [expr {$top + 0.74}] 5.7 5.7 [expr {$s1 + 0.74}] 5.7 5.7 [expr {$s2 + 0.74}] 5.7 5.7 \
        [expr {$s3 + 0.74}] 5.7 5.7 [expr {$s3 - 0.74}] 5.7 5.7 \
        [expr {$c1 + 0.675}] 5.73 5.73 [expr {$c1 - 0.675}] 5.73 5.73 \
        [expr {$c2 + 0.675}] 5.73 0.73 [expr {$c2 - 0.675}] 5.73 0.73 [expr {$bottom - 0.675}] 5.73 0.73]
    set array_top [expr {$top + 0.74}]
    set array_bottom [expr {$bottom - 0.675}]
}
foreach {y out in} $ring_lines {
    rect metal1 -9.0 [expr {$y - 0.08}] [expr {-$in + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$right + $out - 0.08}] [expr {$y - 0.08}] [expr {$right + 9.0}] [expr {$y + 0.08}]
    for {set column 0} {$column < $last} {incr column} {
        set x [expr {$column * $pitch}]
        rect metal1 [expr {$x + $out - 0.08}] [expr {$y - 0.08}] [expr {$x + $pitch - $in + 0.08}] [expr {$y + 0.08}]
    }
}
rect nwell -6.5 [expr {$array_bottom - 0.6}] [expr {$right + 6.5}] [expr {$array_top + 0.6}]

# gate lines
# vbp comes in from the left end and vcp from the right, so the two never cross on Metal3.
dict with rows {
    foreach y [list $s1 $s2 $s3] {
        set y [expr {$y + 0.37}]
        rect metal3 [expr {$vbp_bar - 0.15}] [expr {$y - 0.145}] [expr {$right + 5.8}] [expr {$y + 0.145}]
    }
    foreach y [list $c1 $c2] {
        set y [expr {$y + 0.305}]
        rect metal3 -5.8 [expr {$y - 0.145}] [expr {$vcp_bar + 0.15}] [expr {$y + 0.145}]
    }
    drop vbp $vbp_bar [expr {$s1 + 0.37}] 0
    drop vcp $vcp_bar [expr {$c1 + 0.305}] 0
}

# supply rails
set vdd_rail -26.6
set vss_rail -44.4
foreach x [list -9.0 [expr {$right + 9.0}]] {
    rect metal1 [expr {$x - 0.3}] $vdd_rail [expr {$x + 0.3}] [expr {$array_top + 0.08}]
}
rect metal1 -9.3 [expr {$vdd_rail - 0.4}] [expr {$right + 9.3}] [expr {$vdd_rail + 0.4}]

# strip: PMOS copies and the cascode bias branch
# Series nodes cross the gaps between rows on Metal2, and the gates are joined by a Metal3 strap.
set strip_top -28.5
set chains {
    xp pmos 0.3 10 vbp nb
    xq pmos 0.3 10 vbp vcn
    xcb pmos 0.15 10 vcp vcp
}
set x 2.0
foreach {chain kind w l gate drain} $chains {
    set names {}
    for {set row 0} {$row < 3} {incr row} {
        put ${chain}$row $kind $w $l $x [expr {$strip_top - 2.0 * $row}]
        lappend names ${chain}$row
    }
    pad_stub $drain ${chain}0 L
    zlink ${chain}0 ${chain}1 [expr {$strip_top - 1.0}]
    zlink ${chain}1 ${chain}2 [expr {$strip_top - 3.0}]
    tie_pad ${chain}2 R
    lassign [gate_strap $gate $names 0] sx sy
    stub $gate $sx $sy 0
    ring_tie ${chain}0 [expr {$vdd_rail - 0.4}]
    lassign [half_size $kind $w $l] hx hy
    foreach row {0 1} {
        ring_link [expr {$x - $hx}] [expr {$strip_top - 2.0 * $row - $hy}] [expr {$strip_top - 2.0 * ($row + 1) + $hy}]
    }
    set x [expr {$x + 12.0}]
}
rect nwell -4.3 [expr {$strip_top - 5.3}] 32.3 [expr {$strip_top + 1.3}]

# strip: NMOS bias diode and the cascode bias sink, five equal segments
set x 38.0
set bottom_row -42.5
set names {}
for {set row 0} {$row < 5} {incr row} {
    put xn$row nmos 0.3 5 $x [expr {$bottom_row + 1.48 * (4 - $row)}]
    lappend names xn$row
}
pad_stub nb xn0 L
tie_pad xn0 R
for {set row 1} {$row < 5} {incr row} {
    tie_pad xn$row L
    if {$row < 4} {vlink xn$row R xn[expr {$row + 1}]}
}
pad_stub vcp xn1 R
lassign [gate_strap nb $names 0] sx sy
stub nb $sx $sy 0
ring_tie xn4 [expr {$vss_rail + 0.4}]

# strip: NMOS cascode bias, eight segments as one diode
set x 50.0
set names {}
set nodes {vcn v1 v2 v3 v4 v5 v6 v7 vss}
for {set row 0} {$row < 8} {incr row} {
    put xv$row nmos 0.15 10 $x [expr {$bottom_row + 1.35 * (7 - $row)}]
    lappend names xv$row
}
pad_stub vcn xv0 L
for {set row 0} {$row < 7} {incr row} {
    vlink xv$row [expr {$row % 2 ? "L" : "R"}] xv[expr {$row + 1}]
}
tie_pad xv7 L
lassign [gate_strap vcn $names 0] sx sy
stub vcn $sx $sy 0
ring_tie xv7 [expr {$vss_rail + 0.4}]

# strip: accurate NMOS copies, one column of na's diode and five of the comparator's plus one of the pulse generator's
# Each column is a 0.3/1 cascode over four 0.15/10 segments; buses in the gaps join the five comparator fingers at every level.
set mirror {xa na xk0 icmp xk1 icmp xk2 icmp xk3 icmp xk4 icmp xl ipls}
set mirror_pitch 12.2
set row_ys {}
for {set row 0} {$row < 5} {incr row} {lappend row_ys [expr {$bottom_row + 2.2 * (4 - $row)}]}
set x 62.0
set column 0
foreach {name out} $mirror {
    put ${name}c nmos 0.3 1 $x [lindex $row_ys 0]
    set names {}
    for {set row 1} {$row < 5} {incr row} {
        put $name$row nmos 0.15 10 $x [lindex $row_ys $row]
        lappend names $name$row
    }
    pad_stub $out ${name}c L
    lassign [bar ${name}c] gx gy
    stub vcn $gx $gy
    lassign [gate_strap na $names 3.0] sx sy
    stub na $sx $sy 0
    tie_pad ${name}4 R
    ring_tie ${name}4 [expr {$vss_rail + 0.4}]
    ring_link [expr {$x - 1.2}] [expr {[lindex $row_ys 0] - 0.74}] [expr {[lindex $row_ys 1] + 0.675}]
    for {set row 1} {$row < 4} {incr row} {
        ring_link [expr {$x - 5.73}] [expr {[lindex $row_ys $row] - 0.675}] [expr {[lindex $row_ys [expr {$row + 1}]] + 0.675}]
    }
    set x [expr {$x + $mirror_pitch}]
}

# gap buses, one per node and column group
foreach group {{xa} {xk0 xk1 xk2 xk3 xk4} {xl}} {
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {([lindex $row_ys $row] + [lindex $row_ys [expr {$row + 1}]]) / 2.0}]
        set xs {}
        foreach name $group {
            set upper [expr {$row == 0 ? "${name}c" : "$name$row"}]
            set lower $name[expr {$row + 1}]
            to_y $upper R $y
            to_y $lower L $y
            lappend xs [link_x $upper R] [link_x $lower L]
        }
        bus $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# strip: DAC gating and switches, one row
# pins: {name kind w l x drain gate source}, with the bit's own nets as enb, en, g and so
set gating {
    na pmos 0.3 0.13 0.0 enb sel0 vdd
    nb pmos 0.3 0.13 3.2 enb c vdd
    ip pmos 0.3 0.13 6.4 en enb vdd
    nc nmos 0.3 0.13 11.0 enb sel0 g
    nd nmos 0.3 0.13 14.4 g c vss
    in nmos 0.15 0.13 17.6 en enb vss
    so nmos 0.15 0.5 21.0 d en so
    sm nmos 0.15 0.13 24.6 so en out0
    sd nmos 0.15 0.13 28.2 d enb dump
}
set logic_row -29.5
set logic_left 146.0
set logic_pitch 32.5
for {set bit 0} {$bit < 4} {incr bit} {
    set base [expr {$logic_left + $logic_pitch * $bit}]
    foreach {part kind w l offset drain gate source} $gating {
        set name x$part$bit
        put $name $kind $w $l [expr {$base + $offset}] $logic_row
        foreach {side net} [list L $drain R $source] {
            switch -- $net {
                vdd - vss {tie_pad $name $side}
                so {patch $name $side}
                enb - en - g {lead $net.$bit $name $side}
                c - d {lead $net$bit $name $side}
                default {lead $net $name $side}
            }
        }
        switch -- $gate {
            enb - en {gate_lead $gate.$bit $name}
            c {gate_lead c$bit $name}
            default {gate_lead $gate $name}
        }
        ring_tie $name [expr {$kind eq "pmos" ? $vdd_rail - 0.4 : $vss_rail + 0.4}]
    }

    # output switch and its minimum-length segment, joined pad to pad on Metal2
    lassign [pad xso$bit R] x1 y
    lassign [pad xsm$bit L] x2 y
    rect metal2 [expr {$x1 - 0.1}] [expr {$y - 0.145}] [expr {$x2 + 0.1}] [expr {$y + 0.145}]
    rect nwell [expr {$base - 1.6}] [expr {$logic_row - 1.5}] [expr {$base + 8.0}] [expr {$logic_row + 1.5}]
}
set strip_right [expr {$logic_left + $logic_pitch * 3 + 30.0}]
rect metal1 34.0 [expr {$vss_rail - 0.4}] $strip_right [expr {$vss_rail + 0.4}]

# channel
# Each net gets one Metal2 track. enb, en and g are reused by every bit, in separate spans.
proc track_y {net} {
    set slot [lsearch -exact $::tracks [lindex [split $net .] 0]]
    if {$slot < 0} {error "no track for $net"}
    return [expr {$::track_top - $::track_pitch * $slot}]
}
set drain_floor [expr {$track_top - $track_pitch * ($drain_tracks - 1) - 0.35}]
set spans {}

foreach item $stubs {
    lassign $item net x y way
    if {$net eq "vdd"} {
        set end $drain_floor
    } elseif {$way eq "down"} {
        set end [expr {min([track_y $net], $drain_floor)}]
    } else {
        set end [track_y $net]
    }
    if {$net ne "vdd"} {
        via via2 $x [track_y $net]
        dict lappend spans $net $x
    }
    rect metal3 [expr {$x - 0.15}] [expr {min($y, $end) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $end) + 0.15}]
    vertical $net $x $y $end
}
set used {}
dict for {net xs} $spans {
    set y [track_y $net]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    foreach {other olow ohigh} $used {
        if {$other ne $net && [track_y $other] == $y && $low < $ohigh + 1.0 && $high > $olow - 1.0} {
            error "tracks of $net and $other overlap"
        }
    }
    lappend used $net $low $high
    rect metal2 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
}

# The dump line runs on along its track to the cell's right edge, where the follower meets it.
set cell_right [expr {$right + 9.3}]
rect metal2 [tcl::mathfunc::max {*}[dict get $spans dump]] [expr {[track_y dump] - 0.15}] $cell_right [expr {[track_y dump] + 0.15}]

# no two Metal3 verticals may touch
set count [llength $verticals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $verticals $i] x1 low1 high1 net1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $verticals $j] x2 low2 high2 net2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.52 && $low1 < $high2 + 0.52 && $low2 < $high1 + 0.52} {
            error "Metal3 clash at x $x1: $net1 and $net2"
        }
    }
}

foreach item $vias {
    lassign $item layer x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ports, on metal in the top cell
set index 1
foreach port $ports {
    switch -- $port {
        vdd {set spot [list -5.0 $vdd_rail metal1]}
        vss {set spot [list 36.0 $vss_rail metal1]}
        ibias {set spot [list [expr {[tcl::mathfunc::min {*}[dict get $spans vbp]] - 0.15}] [track_y vbp] metal2]}
        dump {set spot [list [expr {$cell_right - 0.1}] [track_y dump] metal2]}
        default {set spot [list [expr {[tcl::mathfunc::min {*}[dict get $spans $port]] - 0.15}] [track_y $port] metal2]}
    }
    lassign $spot x y layer
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $port c $layer
    port make $index
    incr index
}

# write
file mkdir build/gds
select top cell
gds write build/gds/spf_core.gds
quit -noprompt

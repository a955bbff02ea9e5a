# DEVICE SIZES
# A finger is the schematic's width over the drawn fingers. Units of a
# matched row have two fingers each, so that neighbours share a source column.
set nmos_pair_finger 5.0
set nmos_pair_length 1.0
set nmos_tail_finger 7.0
set nmos_tail_length 2.5
set nmos_mirror_finger 3.0
set nmos_mirror_length 2.0
set pmos_pair_finger 10.0
set pmos_pair_length 1.0
set pmos_tail_finger 12.0
set pmos_tail_length 2.5
set pmos_mirror_finger 10.0
set pmos_mirror_length 2.0
set bypass_length 0.45
set bypass_nmos_width 1.0
set bypass_pmos_width 2.0
set follower_width 2.0
set diode_finger 10.0
set clamp_length 1.0
set rhigh_width 0.5
set rhigh_length 27.5
set rz_width 1.0
set rz_length 14.0
set mim_side 30.0
set sense_units 5
set miller_units 6

set out_dir build/layout

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Metals are painted before the cut, with 0.05 um of enclosure on every side.
proc via {level x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    box grow c 0.05um
    paint m$level
    paint m[expr {$level + 1}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint via$level
}

# The kit's generators draw at the origin, so each device is drawn in a cell
# of its own and placed by its origin.
proc device {name kind x y parameters} {
    load match_ota_$name
    box 0um 0um 0um 0um
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters]
    load match_ota
    box ${x}um ${y}um ${x}um ${y}um
    getcell match_ota_$name child 0 0
}

# TRUNKS
# Every net that leaves a block runs on a vertical Metal3 trunk left of the
# blocks. Blocks reach their trunks on horizontal Metal2 at heights of their
# own, so lines of different nets never cross on the same metal.
set trunk_pitch 1.6
set trunk_nets {}
set trunk_span [dict create]

proc trunk_x {net} {
    global trunk_nets trunk_pitch
    set index [lsearch -exact $trunk_nets $net]
    if {$index < 0} {
        lappend trunk_nets $net
        set index [expr {[llength $trunk_nets] - 1}]
    }
    expr {-3.0 - $index * $trunk_pitch}
}

# A Metal2 line meets its trunk through Via2, a Metal4 line through Via3.
proc tap {net x y1 y2 {level 2}} {
    global trunk_span
    set xt [trunk_x $net]
    rect m$level [expr {$xt - 0.3}] $y1 $x $y2
    via [expr {min($level, 3)}] [expr {$xt - 0.15}] [expr {$y1 + 0.05}] [expr {$xt + 0.15}] [expr {$y2 - 0.05}]
    if {[dict exists $trunk_span $net]} {
        lassign [dict get $trunk_span $net] low high
        dict set trunk_span $net [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    } else {
        dict set trunk_span $net [list $y1 $y2]
    }
}

proc draw_trunks {} {
    global trunk_span
    dict for {net span} $trunk_span {
        set xt [trunk_x $net]
        rect m3 [expr {$xt - 0.3}] [expr {[lindex $span 0] - 1.0}] \
            [expr {$xt + 0.3}] [expr {[lindex $span 1] + 1.0}]
    }
}

# A ring's Metal1 is 0.16 um wide on the box edge, so its tie takes a pad at
# the lower left corner.
proc ring {kind net x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::${kind}_draw
    via 1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    tap $net $x1 [expr {$y1 - 0.2}] [expr {$y1 + 0.2}]
}

# MOS ROW
# One multi-finger device a row. The order string gives one letter a unit,
# D for a dummy, and units maps every other letter to its drain and gate nets.
# Even columns of a unit and all columns of a dummy go to the source. Drains
# and the source leave on Metal1 stubs to Metal2 bands below the device, and
# each unit's gate strap rises to a gate band above it. Returns the top of the
# row's ring.
set row_left 3.0

proc column_x {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc finger_x {x l nf i} {
    expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

proc mos_row {name type bottom w l fingers order source units ring_kind ring_net} {
    global row_left
    set count [string length $order]
    set nf [expr {$count * $fingers}]
    set pitch [expr {$l + 0.38}]
    set x [expr {$row_left + $nf / 2.0 * $pitch}]

    set drains [list $source]
    set gates {}
    dict for {letter nets} $units {
        lassign $nets drain gate
        if {$drain ni $drains} {lappend drains $drain}
        if {$gate ni $gates} {lappend gates $gate}
    }

    set ring_y1 $bottom
    set y [expr {$bottom + 1.0 + [llength $drains] * 1.0 + 0.5 + $w / 2.0}]
    set foot [expr {$y - $w / 2.0}]
    set head [expr {$y + $w / 2.0}]
    mos $name $type $x $y $w $l $nf

    set left [expr {[column_x $x $l $nf 0] - 0.5}]
    set right [expr {[column_x $x $l $nf $nf] + 0.5}]
    set band_y {}
    for {set i 0} {$i < [llength $drains]} {incr i} {
        set top [expr {$foot - 1.0 - $i * 1.0}]
        lappend band_y $top
        rect m2 $left [expr {$top - 0.5}] $right $top
    }
    set gate_y {}
    for {set j 0} {$j < [llength $gates]} {incr j} {
        set low [expr {$head + 1.2 + $j * 1.0}]
        lappend gate_y $low
        rect m2 $left $low $right [expr {$low + 0.5}]
    }

    for {set u 0} {$u < $count} {incr u} {
        set letter [string index $order $u]
        set first [expr {$u * $fingers}]
        set last [expr {$first + $fingers - 1}]
        set half [expr {$l / 2.0 - 0.02}]
        set x1 [expr {[finger_x $x $l $nf $first] - $half}]
        set x2 [expr {[finger_x $x $l $nf $last] + $half}]
        rect m1 $x1 [expr {$head + 0.045}] $x2 [expr {$head + 0.505}]

        for {set k $first} {$k <= $first + $fingers} {incr k} {
            if {$letter eq "D" || ($k - $first) % 2 == 0} {
                set net $source
            } else {
                set net [lindex [dict get $units $letter] 0]
            }
            set top [lindex $band_y [lsearch -exact $drains $net]]
            set xc [column_x $x $l $nf $k]
            rect m1 [expr {$xc - 0.13}] [expr {$top - 0.45}] [expr {$xc + 0.13}] [expr {$foot + 0.2}]
            via 1 [expr {$xc - 0.1}] [expr {$top - 0.4}] [expr {$xc + 0.1}] [expr {$top - 0.1}]
        }

        # A dummy's gate strap drops onto its middle column, which is a source.
        if {$letter eq "D"} {
            set xm [column_x $x $l $nf [expr {$first + $fingers / 2}]]
            rect m1 [expr {$xm - 0.13}] [expr {$head - 0.3}] [expr {$xm + 0.13}] [expr {$head + 0.1}]
            continue
        }
        set gate [lindex [dict get $units $letter] 1]
        set low [lindex $gate_y [lsearch -exact $gates $gate]]
        set xm [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$xm - 0.15}] [expr {$head + 0.4}] [expr {$xm + 0.15}] [expr {$low + 0.5}]
        via 1 [expr {$xm - 0.1}] [expr {$low + 0.1}] [expr {$xm + 0.1}] [expr {$low + 0.4}]
    }

    foreach net $drains top $band_y {
        tap $net $left [expr {$top - 0.5}] $top
    }
    foreach net $gates low $gate_y {
        tap $net $left $low [expr {$low + 0.5}]
    }

    set ring_y2 [expr {$head + 1.2 + [llength $gates] * 1.0 + 0.5}]
    ring $ring_kind $ring_net [expr {$left - 1.2}] $ring_y1 [expr {$right + 1.2}] $ring_y2
    return $ring_y2
}

proc mos {name type x y w l nf} {
    device $name sg13_hv_$type $x $y [list w $w l $l nf $nf topc 1 botc 0 \
        doports 0 guard 0 viasrc 0 viadrn 0 viagate 0]
}

# RESISTOR ARRAY
# Units stand side by side at a pitch of width plus 0.48 um, in the kit's
# substrate guard ring. Links join neighbouring heads on Metal1, and each
# external head leaves on a Metal2 stub to a free height above or below the
# array. Heights are handed out left to right, so no line crosses a stub.
set escape [dict create top 0 bottom 0]

proc head_y {y l side} {
    expr {$side eq "top" ? $y + $l / 2.0 + 0.24 : $y - $l / 2.0 - 0.24}
}

proc resistor_array {name kind x y w l count links externals} {
    global escape
    set pitch [expr {$w + 0.48}]
    device $name $kind $x $y [list w $w l $l nx $count bar 0 vias 0 doports 0]
    set pad [expr {max($w, 0.46) / 2.0}]

    foreach link $links {
        lassign $link i side
        set yh [head_y $y $l $side]
        set xa [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
        rect m1 [expr {$xa - $pad}] [expr {$yh - 0.145}] [expr {$xa + $pitch + $pad}] [expr {$yh + 0.145}]
    }

    foreach external $externals {
        lassign $external i side net
        set yh [head_y $y $l $side]
        set xa [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
        via 1 [expr {$xa - 0.1}] [expr {$yh - 0.1}] [expr {$xa + 0.1}] [expr {$yh + 0.1}]
        set k [dict get $escape $side]
        dict incr escape $side
        if {$side eq "top"} {
            set ye [expr {$y + $l / 2.0 + 2.0 + $k * 1.0}]
            rect m2 [expr {$xa - 0.15}] $yh [expr {$xa + 0.15}] [expr {$ye + 0.4}]
            tap $net [expr {$xa + 0.15}] $ye [expr {$ye + 0.4}]
        } else {
            set ye [expr {$y - $l / 2.0 - 2.0 - $k * 1.0}]
            rect m2 [expr {$xa - 0.15}] [expr {$ye - 0.4}] [expr {$xa + 0.15}] $yh
            tap $net [expr {$xa + 0.15}] [expr {$ye - 0.4}] $ye
        }
    }

    set xr [expr {$x - ($count - 1) / 2.0 * $pitch - $w / 2.0 - 0.56}]
    via 1 [expr {$xr - 0.1}] [expr {$y - 0.1}] [expr {$xr + 0.1}] [expr {$y + 0.1}]
    tap VSS $xr [expr {$y - 0.2}] [expr {$y + 0.2}]
}

# Links of a series string from unit first to unit last, entered at the top.
proc series {first last} {
    set links {}
    for {set i $first} {$i < $last} {incr i} {
        lappend links [list $i [expr {($i - $first) % 2 ? "top" : "bottom"}]]
    }
    return $links
}

# MIM COLUMN
# The generator stacks the units and joins their plates. The top plate drops
# to Metal4 above the column through a TopVia1 island clear of the bottom
# plate, and the bottom plate to Metal4 below it. Both run to their trunks on
# Metal4, which nothing else uses, so they may cross the blocks.
proc mim_column {name x y side count top_net bottom_net} {
    set pitch [expr {$side + 1.8}]
    device $name cap_cmim $x $y [list w $side l $side nx 1 ny $count doports 0]
    set x1 [expr {$x - $side / 2.0 - 0.6}]

    set xt [expr {$x1 + 0.8}]
    set top [expr {$y + $count * $pitch / 2.0 - 0.3}]
    rect m6 $xt [expr {$top - 1.5}] [expr {$xt + 3.2}] [expr {$top + 4.6}]
    landing [expr {$xt + 0.2}] [expr {$top + 1.2}] [expr {$xt + 3.0}] [expr {$top + 4.4}] 6
    tap $top_net [expr {$xt + 0.2}] [expr {$top + 2.5}] [expr {$top + 3.1}] 4

    set bottom [expr {$y - $count * $pitch / 2.0 + 0.3}]
    rect m5 $x1 [expr {$bottom - 3.0}] [expr {$x1 + 3.0}] $bottom
    landing [expr {$x1 + 0.2}] [expr {$bottom - 2.8}] [expr {$x1 + 2.8}] [expr {$bottom - 0.2}] 5
    tap $bottom_net [expr {$x1 + 0.2}] [expr {$bottom - 1.8}] [expr {$bottom - 1.2}] 4
}

# Metal4 up to the given metal over one pad. A pad with all its cuts stacked
# left the top plate open, so the cuts alternate between the pad's halves.
proc landing {x1 y1 x2 y2 top} {
    for {set level 4} {$level <= $top} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    set xm [expr {($x1 + $x2) / 2.0}]
    for {set level 4} {$level < $top} {incr level} {
        if {($top - 1 - $level) % 2 == 0} {
            rect via$level [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$xm - 0.2}] [expr {$y2 - 0.4}]
        } else {
            rect via$level [expr {$xm + 0.2}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
        }
    }
}

proc pin {name x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal3
    port make $index
}

drc off
load match_ota
box 0um 0um 0um 0um

# The supplies and the ports take the trunks nearest the blocks.
foreach net {VSS VDD INM INP OUT PGATE CC NBIAS PBIAS STB STB_B} {
    trunk_x $net
}

# RESISTOR ARRAYS
# Left to right: XRZ, the sense string XRS1 to XRS8, the floor string
# (XRL1 to XRL10, then XRL11) and the ceiling string (XRH11, then XRH1 to
# XRH10).
set rhigh_pitch [expr {$rhigh_width + 0.48}]
set resistor_y [expr {$rhigh_length / 2.0 + 7.0}]
set xrz [expr {$row_left + 2.0}]
resistor_array rppd_zero rppd $xrz $resistor_y $rz_width $rz_length 1 {} \
    {{0 top PGATE} {0 bottom CX}}
set xrs [expr {$xrz + 6.0 + 4 * $rhigh_pitch}]
resistor_array rhigh_sense rhigh $xrs $resistor_y $rhigh_width $rhigh_length 8 [series 0 7] \
    {{0 top OUT} {7 top INM}}
set xrl [expr {$xrs + 8.0 + 10 * $rhigh_pitch}]
resistor_array rhigh_floor rhigh $xrl $resistor_y $rhigh_width $rhigh_length 11 [series 0 9] \
    {{0 top VDD} {9 top GL} {10 top VL} {10 bottom VSS}}
set xrh [expr {$xrl + 8.0 + 11 * $rhigh_pitch}]
resistor_array rhigh_ceiling rhigh $xrh $resistor_y $rhigh_width $rhigh_length 11 [series 1 10] \
    {{0 top VDD} {1 top GH} {10 top VSS} {0 bottom VH}}

# NMOS ROWS
# Input pair XM1 (A) and XM2 (B) as ABBA between dummies, tail XM5, the
# mirrors XM10 with XM14a and XM11 with XM12, then the bypass XBN and the
# floor follower XMFL and diode XMGL.
set y [expr {$resistor_y + $rhigh_length / 2.0 + 14.0}]
set y [mos_row nmos_pair nmos $y $nmos_pair_finger $nmos_pair_length 2 DABBAD TN \
    {A {A INP} B {C INM}} subconn_guard VSS]
set y [mos_row nmos_tail nmos [expr {$y + 2.0}] $nmos_tail_finger $nmos_tail_length 2 DTD VSS \
    {T {TN NBIAS}} subconn_guard VSS]
set y [mos_row nmos_mirror nmos [expr {$y + 2.0}] $nmos_mirror_finger $nmos_mirror_length 2 DbqqbdaD VSS \
    {b {B B} q {PGATE B} d {D D} a {A D}} subconn_guard VSS]
set y [mos_row xbn nmos [expr {$y + 2.0}] $bypass_nmos_width $bypass_length 1 X INM \
    {X {OUT STB}} subconn_guard VSS]
set y [mos_row xmfl nmos [expr {$y + 2.0}] $follower_width $clamp_length 1 X INM \
    {X {VDD GL}} subconn_guard VSS]
set y [mos_row xmgl nmos [expr {$y + 2.0}] $diode_finger $clamp_length 2 X VL \
    {X {GL GL}} subconn_guard VSS]

# PMOS ROWS
# Each row sits in its own n-well. The input pair's well is TP, the ceiling
# follower's INM and its diode's VH, the others VDD.
set y [mos_row pmos_pair pmos [expr {$y + 5.0}] $pmos_pair_finger $pmos_pair_length 2 DABBAD TP \
    {A {B INP} B {D INM}} nwell TP]
set y [mos_row pmos_tail pmos [expr {$y + 5.0}] $pmos_tail_finger $pmos_tail_length 2 DTTD VDD \
    {T {TP PBIAS}} nwell VDD]
set y [mos_row pmos_mirror pmos [expr {$y + 5.0}] $pmos_mirror_finger $pmos_mirror_length 2 DappacbD VDD \
    {a {A A} p {PGATE A} c {C C} b {B C}} nwell VDD]
set y [mos_row xbp pmos [expr {$y + 5.0}] $bypass_pmos_width $bypass_length 1 X INM \
    {X {OUT STB_B}} nwell VDD]
set y [mos_row xmfh pmos [expr {$y + 5.0}] $follower_width $clamp_length 1 X INM \
    {X {VSS GH}} nwell INM]
set y [mos_row xmgh pmos [expr {$y + 5.0}] $diode_finger $clamp_length 2 X VH \
    {X {GH GH}} nwell VH]

# CAPACITOR COLUMNS
# Right of the blocks, centred on them. The taller Miller column stands
# outside, so its lines pass above and below the sense column.
set mim_pitch [expr {$mim_side + 1.8}]
set mim_y [expr {$y / 2.0}]
set xcs [expr {$xrh + 11 * $rhigh_pitch / 2.0 + 6.0 + $mim_pitch / 2.0}]
mim_column sense $xcs $mim_y $mim_side $sense_units INM VSS
mim_column miller [expr {$xcs + $mim_pitch + 2.0}] $mim_y $mim_side $miller_units CX CC

draw_trunks

# PORTS
# Each label sits on its trunk's Metal3 below the lowest tap.
set ports {VDD VSS INP CC OUT PGATE NBIAS PBIAS STB STB_B}
for {set i 0} {$i < [llength $ports]} {incr i} {
    set net [lindex $ports $i]
    pin $net [trunk_x $net] [expr {[lindex [dict get $trunk_span $net] 0] - 0.5}] [expr {$i + 1}]
}

# OUTPUT
file mkdir $out_dir
gds write $out_dir/match_ota.gds
quit -noprompt

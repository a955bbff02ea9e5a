# PADDING ON N
# Gate length of XCPAD in um, at a width of 2 um.
set padding_length 6.8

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

proc stack {x1 y1 x2 y2} {
    via 1 $x1 $y1 $x2 $y2
    via 2 $x1 $y1 $x2 $y2
}

# The kit's generators draw at the origin, so each device is drawn in a cell
# of its own and placed by its origin.
proc mos {name type x y w l nf {contact top}} {
    set sides [expr {$contact eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    load pump_core_$name
    box 0um 0um 0um 0um
    sg13g2::sg13_hv_${type}_draw [dict merge [sg13g2::sg13_hv_${type}_defaults] \
        [list w $w l $l nf $nf] $sides \
        {doports 0 guard 0 viasrc 0 viadrn 0 viagate 0}]
    load pump_core
    box ${x}um ${y}um ${x}um ${y}um
    getcell pump_core_$name child 0 0
}

proc column_x {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
}

proc finger_x {x l nf i} {
    expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.38)}
}

# Metal1 over the gate contacts of fingers first to last, with Metal2 on top
# of it when a via row is asked for.
proc gate_strap {x y w l nf first last {vias 1}} {
    set half [expr {$l / 2.0 - 0.02}]
    set x1 [expr {[finger_x $x $l $nf $first] - $half}]
    set x2 [expr {[finger_x $x $l $nf $last] + $half}]
    set y1 [expr {$y + $w / 2.0 + 0.045}]
    set y2 [expr {$y + $w / 2.0 + 0.505}]
    rect m1 $x1 $y1 $x2 $y2
    if {$vias} {
        rect m2 $x1 $y1 $x2 $y2
        for {set i $first} {$i <= $last} {incr i} {
            set xf [finger_x $x $l $nf $i]
            set reach [expr {min($half - 0.1, 1.0)}]
            via 1 [expr {$xf - $reach}] [expr {$y1 + 0.08}] [expr {$xf + $reach}] [expr {$y2 - 0.08}]
        }
    }
    list $x1 $y1 $x2 $y2
}

proc column_via {x y l nf k bus} {
    set xc [column_x $x $l $nf $k]
    via 1 [expr {$xc - 0.1}] [expr {$y + [lindex $bus 0] + 0.1}] \
        [expr {$xc + 0.1}] [expr {$y + [lindex $bus 1] - 0.1}]
}

proc bus {x1 x2 y band} {
    rect m2 $x1 [expr {$y + [lindex $band 0]}] $x2 [expr {$y + [lindex $band 1]}]
}

# CURRENT CELL ROW
# Each row is one multi-finger device, so every unit sees the same diffusion.
# The order string gives one letter a unit: D dummy, A main, B replica.
# Metal2 bands for the rail, main drain and replica drain cross the whole row,
# and a unit's drain columns take a via to one of them.
proc cell_row {name type x y w l fingers order bands rail_x} {
    set units [string length $order]
    set nf [expr {$units * $fingers}]
    mos $name $type $x $y $w $l $nf

    set left [expr {[column_x $x $l $nf 0] - 0.6}]
    set right [expr {[column_x $x $l $nf $nf] + 0.6}]
    bus [expr {$x - $rail_x - 0.3}] [expr {$x + $rail_x + 0.3}] $y [lindex $bands 0]
    bus $left $right $y [lindex $bands 1]
    bus $left $right $y [lindex $bands 2]

    set active {}
    for {set u 0} {$u < $units} {incr u} {
        set kind [string index $order $u]
        set first [expr {$u * $fingers}]
        for {set k $first} {$k <= $first + $fingers} {incr k} {
            if {$kind eq "D" || ($k - $first) % 2 == 0} {
                column_via $x $y $l $nf $k [lindex $bands 0]
            } elseif {$kind eq "A"} {
                column_via $x $y $l $nf $k [lindex $bands 1]
            } else {
                column_via $x $y $l $nf $k [lindex $bands 2]
            }
        }
        # Dummy gates reach the rail through the unit's middle column.
        if {$kind eq "D"} {
            gate_strap $x $y $w $l $nf $first [expr {$first + $fingers - 1}] 0
            set xm [column_x $x $l $nf [expr {$first + $fingers / 2}]]
            rect m1 [expr {$xm - 0.13}] [expr {$y + $w / 2.0 - 0.3}] \
                [expr {$xm + 0.13}] [expr {$y + $w / 2.0 + 0.1}]
        } else {
            lappend active $u
        }
    }
    set first [expr {[lindex $active 0] * $fingers}]
    set last [expr {([lindex $active end] + 1) * $fingers - 1}]
    gate_strap $x $y $w $l $nf $first $last

    foreach side {-1 1} {
        set xr [expr {$x + $side * $rail_x}]
        set band [lindex $bands 0]
        rect m1 [expr {$xr - 0.3}] [expr {$y + [lindex $band 0]}] \
            [expr {$xr + 0.3}] [expr {$y + [lindex $band 1]}]
        via 1 [expr {$xr - 0.15}] [expr {$y + [lindex $band 0] + 0.1}] \
            [expr {$xr + 0.15}] [expr {$y + [lindex $band 1] - 0.1}]
    }
}

# STEERING SWITCH
# Even columns go to the source band, odd ones to the drain band.
proc steering_switch {name type x y w nf source_band drain_band} {
    set l 0.45
    mos $name $type $x $y $w $l $nf
    for {set k 0} {$k <= $nf} {incr k} {
        column_via $x $y $l $nf $k [expr {$k % 2 ? $drain_band : $source_band}]
    }
    set reach [expr {($nf / 2.0) * 0.83 + 0.3}]
    bus [expr {$x - $reach}] [expr {$x + $reach}] $y $drain_band
    set half [expr {($nf - 1) / 2.0 * 0.83 + 0.155}]
    set y1 [expr {$y + $w / 2.0 + 0.045}]
    set y2 [expr {$y + $w / 2.0 + 0.505}]
    rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    via 1 [expr {$x - $half + 0.1}] [expr {$y1 + 0.08}] [expr {$x + $half - 0.1}] [expr {$y2 - 0.08}]
    list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc strap {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
}

proc trunk {x_band y_from y_to taps} {
    lassign $x_band x1 x2
    strap $x1 $y_from $x2 $y_to
    foreach tap $taps {
        lassign $tap y1 y2
        via 2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

proc band_at {y band} {
    list [expr {$y + [lindex $band 0]}] [expr {$y + [lindex $band 1]}]
}

# A gate label sits on the Metal2 above its via row, off the cuts.
proc gate_pin {edges} {
    lassign $edges x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.05}]
}

proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# FLOORPLAN
drc off
load pump_core
box 0um 0um 0um 0um

set nmos_rows {0.0 9.5}
set nmos_bands {{-3.4 -2.4} {-1.8 -0.8} {-0.2 0.8}}
set nmos_ring {-30.5 -5.2 30.5 15.0}

set pmos_rows {57.7 72.2}
set pmos_bands {{-5.8 -4.3} {-3.4 -1.9} {-1.0 0.5}}
set pmos_ring {-59.4 50.0 59.4 80.2}

set nswitch_y 23.0
set pswitch_y 38.5
set nswitch_bands {{-2.3 -1.3} {-0.7 0.3}}
set pswitch_bands {{-4.6 -3.1} {-2.2 -0.7}}
set switch_x {main -12.0 idle -6.0 replica 6.0}

set main_trunk {-3.0 -2.0}
set replica_trunk {2.0 3.0}
set gate_trunk {-0.5 0.5}
set vss_rail {10.0 11.5}
set vdd_rail {13.0 14.5}

# SINK ARRAY
# Main (A) and replica (B) units on a common centroid, dummies at both ends.
cell_row sink_1 nmos 0 [lindex $nmos_rows 0] 7 2.5 2 DABBAABBAD $nmos_bands 30.5
cell_row sink_2 nmos 0 [lindex $nmos_rows 1] 7 2.5 2 DBAABBAABD $nmos_bands 30.5
box {*}[lmap v $nmos_ring {format %sum $v}]
sg13g2::subconn_guard_draw

# SOURCE ARRAY
cell_row source_1 pmos 0 [lindex $pmos_rows 0] 12 2.5 4 DABBAABBAD $pmos_bands 59.4
cell_row source_2 pmos 0 [lindex $pmos_rows 1] 12 2.5 4 DBAABBAABD $pmos_bands 59.4
box {*}[lmap v $pmos_ring {format %sum $v}]
sg13g2::nwell_draw

# SINK SWITCHES AND PADDING
set xsd [dict get $switch_x main]
set xsn [dict get $switch_x idle]
set xrsn [dict get $switch_x replica]
set sd_gate [steering_switch xsd nmos $xsd $nswitch_y 5 2 [lindex $nswitch_bands 0] [lindex $nswitch_bands 1]]
set si_gate [steering_switch xsn nmos $xsn $nswitch_y 5 2 [lindex $nswitch_bands 0] [lindex $nswitch_bands 1]]
set rsn_gate [steering_switch xrsn nmos $xrsn $nswitch_y 5 2 [lindex $nswitch_bands 0] [lindex $nswitch_bands 1]]

# XCPAD sits with its gate contact on the N band, so its length grows to the left.
set pad_x [expr {$xsd - 3.5 - $padding_length / 2.0}]
set pad_y [expr {$nswitch_y - 0.55}]
mos xcpad nmos $pad_x $pad_y 2 $padding_length 1 bottom
set pad_half [expr {$padding_length / 2.0 - 0.02}]
rect m1 [expr {$pad_x - $pad_half}] [expr {$pad_y - 1.405}] [expr {$pad_x + $pad_half}] [expr {$pad_y - 1.045}]
via 1 [expr {$pad_x - $pad_half + 0.1}] [expr {$pad_y - 1.325}] [expr {$pad_x + $pad_half - 0.1}] [expr {$pad_y - 1.125}]
set nswitch_ring [list [expr {$pad_x - $padding_length / 2.0 - 2.0}] 18.6 17.0 27.5]
foreach k {0 1} {
    set xc [column_x $pad_x $padding_length 1 $k]
    rect m1 [expr {$xc - 0.13}] $pad_y [expr {$xc + 0.13}] [lindex $nswitch_ring 3]
}
bus [expr {$pad_x - 0.5}] [lindex $main_trunk 1] $nswitch_y [lindex $nswitch_bands 0]
bus [lindex $replica_trunk 0] [expr {$xrsn + 1.2}] $nswitch_y [lindex $nswitch_bands 0]
box {*}[lmap v $nswitch_ring {format %sum $v}]
sg13g2::subconn_guard_draw

# SOURCE SWITCHES
set xsu [dict get $switch_x main]
set xsi [dict get $switch_x idle]
set xrsp [dict get $switch_x replica]
set su_gate [steering_switch xsu pmos $xsu $pswitch_y 10 4 [lindex $pswitch_bands 0] [lindex $pswitch_bands 1]]
set si_b_gate [steering_switch xsi pmos $xsi $pswitch_y 10 4 [lindex $pswitch_bands 0] [lindex $pswitch_bands 1]]
set rsp_gate [steering_switch xrsp pmos $xrsp $pswitch_y 10 4 [lindex $pswitch_bands 0] [lindex $pswitch_bands 1]]
bus [expr {$xsu - 2.0}] [lindex $main_trunk 1] $pswitch_y [lindex $pswitch_bands 0]
bus [lindex $replica_trunk 0] [expr {$xrsp + 2.0}] $pswitch_y [lindex $pswitch_bands 0]
set pswitch_ring {-16.0 31.6 17.0 45.8}
box {*}[lmap v $pswitch_ring {format %sum $v}]
sg13g2::nwell_draw

# DRAIN TRUNKS
# Main and replica drains rise on mirrored trunks, each crossing both rows.
lassign $nmos_rows n1 n2
lassign $pmos_rows p1 p2
set nsource [lindex $nswitch_bands 0]
set psource [lindex $pswitch_bands 0]
trunk $main_trunk [expr {$n1 - 1.8}] [expr {$nswitch_y - 1.3}] \
    [list [band_at $n1 [lindex $nmos_bands 1]] [band_at $n2 [lindex $nmos_bands 1]] [band_at $nswitch_y $nsource]]
trunk $replica_trunk [expr {$n1 - 0.2}] [expr {$nswitch_y - 1.3}] \
    [list [band_at $n1 [lindex $nmos_bands 2]] [band_at $n2 [lindex $nmos_bands 2]] [band_at $nswitch_y $nsource]]
trunk $main_trunk [expr {$pswitch_y - 4.6}] [expr {$p2 - 1.9}] \
    [list [band_at $p1 [lindex $pmos_bands 1]] [band_at $p2 [lindex $pmos_bands 1]] [band_at $pswitch_y $psource]]
trunk $replica_trunk [expr {$pswitch_y - 4.6}] [expr {$p2 + 0.5}] \
    [list [band_at $p1 [lindex $pmos_bands 2]] [band_at $p2 [lindex $pmos_bands 2]] [band_at $pswitch_y $psource]]

# GATE TRUNKS
set nmos_gate [list [expr {3.5 + 0.125}] [expr {3.5 + 0.425}]]
set pmos_gate [list [expr {6.0 + 0.125}] [expr {6.0 + 0.425}]]
lassign $gate_trunk g1 g2
strap $g1 [expr {$n1 - 7.0}] $g2 [expr {$n2 + 3.925}]
strap $g1 [expr {$p1 + 6.125}] $g2 [expr {$p2 + 10.0}]
foreach y [list $n1 $n2] {
    via 2 [expr {$g1 + 0.1}] [expr {$y + [lindex $nmos_gate 0]}] [expr {$g2 - 0.1}] [expr {$y + [lindex $nmos_gate 1]}]
}
foreach y [list $p1 $p2] {
    via 2 [expr {$g1 + 0.1}] [expr {$y + [lindex $pmos_gate 0]}] [expr {$g2 - 0.1}] [expr {$y + [lindex $pmos_gate 1]}]
}

# OUTPUT STRAPS
set ndrain [lindex $nswitch_bands 1]
set pdrain [lindex $pswitch_bands 1]
foreach x [list $xsd $xsn $xrsn] {
    trunk [list [expr {$x - 0.5}] [expr {$x + 0.5}]] [expr {$nswitch_y - 0.7}] [expr {$pswitch_y - 0.7}] \
        [list [band_at $nswitch_y $ndrain] [band_at $pswitch_y $pdrain]]
}

# SUPPLY RAILS
lassign $vss_rail s1 s2
lassign $vdd_rail d1 d2
strap $s1 [expr {[lindex $nmos_ring 3] - 0.3}] $s2 [expr {[lindex $rsp_gate 3] + 0.05}]
strap $d1 [expr {[lindex $rsn_gate 1] - 0.05}] $d2 [expr {[lindex $pmos_ring 1] + 0.3}]
foreach y [list [lindex $nmos_ring 3] [lindex $nswitch_ring 1]] {
    rect m1 [expr {$s1 + 0.1}] [expr {$y - 0.3}] [expr {$s2 - 0.1}] [expr {$y + 0.3}]
    stack [expr {$s1 + 0.15}] [expr {$y - 0.2}] [expr {$s2 - 0.15}] [expr {$y + 0.2}]
}
foreach y [list [lindex $pswitch_ring 3] [lindex $pmos_ring 1]] {
    rect m1 [expr {$d1 + 0.1}] [expr {$y - 0.3}] [expr {$d2 - 0.1}] [expr {$y + 0.3}]
    stack [expr {$d1 + 0.15}] [expr {$y - 0.2}] [expr {$d2 - 0.15}] [expr {$y + 0.2}]
}

# Always-on replica switches take their gates from the rails.
lassign $rsp_gate x1 y1 x2 y2
rect m2 $x1 [expr {$y1 + 0.03}] $s2 [expr {$y2 - 0.03}]
via 2 [expr {$s1 + 0.15}] [expr {$y1 + 0.08}] [expr {$s2 - 0.15}] [expr {$y2 - 0.08}]
lassign $rsn_gate x1 y1 x2 y2
rect m2 $x1 [expr {$y1 + 0.03}] $d2 [expr {$y2 - 0.03}]
via 2 [expr {$d1 + 0.15}] [expr {$y1 + 0.08}] [expr {$d2 - 0.15}] [expr {$y2 - 0.08}]

# PORTS
set strap_y [expr {($nswitch_y + $pswitch_y) / 2.0}]
pin VDD metal3 [expr {($d1 + $d2) / 2.0}] $strap_y 1
pin VSS metal3 [expr {($s1 + $s2) / 2.0}] $strap_y 2
pin PGATE metal3 0 [expr {$p2 + 9.5}] 3
pin VBN metal3 0 [expr {$n1 - 6.5}] 4
pin OUT metal3 $xsd $strap_y 5
pin IDLE metal3 $xsn $strap_y 6
pin REP metal3 $xrsn $strap_y 7
pin SU_B metal2 {*}[gate_pin $su_gate] 8
pin SI_B metal2 {*}[gate_pin $si_b_gate] 9
pin SD metal2 {*}[gate_pin $sd_gate] 10
pin SI metal2 {*}[gate_pin $si_gate] 11

# OUTPUT
file mkdir $out_dir
gds write $out_dir/pump_core.gds
quit -noprompt

# moomix bias layout

# Length of the multiplier resistor R1, drawn up from its VSS end
set r1_l 25.5

# Floorplan, x to the right of the device rows
set track_pitch 0.9
set gate_pitch 0.8
set spine_pitch 1.0
set spine_width 0.6
set row_left 1.2

load mix_bias -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# Source and drain columns of one generated device, from its centre
proc columns {nf length} {
    if {$nf == 1 && $length < 0.26} {
        return [list [expr {-$length / 2.0 - 0.145}] [expr {$length / 2.0 + 0.145}]]
    }
    set result {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend result [column_x $nf $length $j]
    }
    return $result
}

# Half width of a device's gate pad in metal1
proc pad_half {length} {
    return [expr {max(0.145, $length / 2.0 - 0.02)}]
}

# Place one device of a row and strap its gate pads.
# Below l = 0.26 a multi-finger device has its pads on alternate sides, so the
# bottom strap is joined to the top one beside the last column.
proc device {kind w l nf x y nets gate} {
    global stubs risers
    place sky130_fd_pr__${kind}_01v8 [list w $w l $l nf $nf guard 0] $x $y
    set xs [columns $nf $l]
    set half [pad_half $l]
    set top [pad_span $kind $w 1]
    set bottom [pad_span $kind $w -1]
    set alternate [expr {$nf > 1 && $l < 0.26}]

    # Join the source and drain columns to metal2, stepping a single narrow finger's outward
    foreach column $xs net $nets {
        set cx [expr {$x + $column}]
        set jog 0
        if {$nf == 1 && $l < 0.26} {set jog [expr {$column < 0 ? -0.2 : 0.2}]}
        column_via $cx [expr {$y - 0.19}] [expr {$y + 0.19}]
        rect m2 [expr {min($cx, $cx + $jog) - 0.13}] [expr {$y - 0.19}] [expr {max($cx, $cx + $jog) + 0.13}] [expr {$y + 0.19}]
        lappend stubs [list [expr {$cx + $jog}] $y $net]
    }

    # Strap the top pads, and the bottom ones where they alternate
    set first [expr {$x + [finger_x $nf $l 0]}]
    set last [expr {$x + [finger_x $nf $l [expr {$nf - 1}]]}]
    set top_low [expr {$y + [lindex $top 0]}]
    set top_high [expr {$y + [lindex $top 1]}]
    if {$alternate} {
        set join_x [expr {$x + [lindex $xs end] + 0.27}]
        set odd_first [expr {$x + [finger_x $nf $l 1]}]
        rect m1 [expr {$odd_first - $half}] $top_low [expr {$join_x + 0.29}] $top_high
        rect m1 [expr {$first - $half}] [expr {$y + [lindex $bottom 0]}] [expr {$join_x + 0.29}] [expr {$y + [lindex $bottom 1]}]
        rect m1 $join_x [expr {$y + [lindex $bottom 0]}] [expr {$join_x + 0.29}] $top_high
    } else {
        rect m1 [expr {$first - $half}] $top_low [expr {$last + $half}] $top_high
    }

    # Widen a single narrow finger's spare bottom pad to the metal1 minimum area
    if {$nf == 1 && $l < 0.26} {
        rect m1 [expr {$x - 0.145}] [expr {$y + [lindex $bottom 0] - 0.15}] [expr {$x + 0.145}] [expr {$y + [lindex $bottom 1]}]
    }
    set riser_x [expr {$alternate ? $odd_first : $x}]
    lappend risers [list $riser_x $top_high $gate]
}

# Width of a row of devices as mos_row places them
proc row_width {devices} {
    set width 0
    foreach entry $devices {
        lassign $entry name w l nf nets gate
        set width [expr {$width + 2 * ([lindex [columns $nf $l] end] + 0.65) + 0.45}]
    }
    return $width
}

# Draw one row's devices, the source and drain tracks below them and the gate tracks above.
# Tracks run out to the right, to the net's spine where it has one.
proc mos_row {floor kind devices} {
    global stubs risers spine_x track_pitch gate_pitch row_left spans
    set stubs {}
    set risers {}

    # Collect the nets of both channels
    set sd_nets {}
    set gate_nets {}
    set wide 0
    foreach entry $devices {
        lassign $entry name w l nf nets gate
        foreach net $nets {if {$net ni $sd_nets} {lappend sd_nets $net}}
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        set wide [expr {max($wide, $w)}]
    }
    set sd_top [expr {$floor + 0.3 + ([llength $sd_nets] - 1) * $track_pitch}]
    set y [expr {$sd_top + 1.25 + $wide / 2.0}]
    set gate_floor [expr {$y + $wide / 2.0 + 0.95}]

    # Place the devices from the left
    set cursor $row_left
    foreach entry $devices {
        lassign $entry name w l nf nets gate
        set reach [expr {[lindex [columns $nf $l] end] + 0.65}]
        set x [expr {$cursor + $reach}]
        device $kind $w $l $nf $x $y $nets $gate
        set cursor [expr {$x + $reach + 0.45}]
    }

    # Drop each column to its source or drain track
    set index 0
    foreach net $sd_nets {
        set ty [expr {$floor + 0.3 + $index * $track_pitch}]
        set xs {}
        foreach stub $stubs {
            lassign $stub sx sy snet
            if {$snet ne $net} continue
            rect m2 [expr {$sx - 0.13}] [expr {$ty - 0.2}] [expr {$sx + 0.13}] $sy
            via via2 [expr {$sx - 0.2}] [expr {$ty - 0.2}] [expr {$sx + 0.2}] [expr {$ty + 0.2}]
            lappend xs $sx
        }
        track m3 $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        incr index
    }

    # Raise each gate to its track
    set index 0
    foreach net $gate_nets {
        set ty [expr {$gate_floor + $index * $gate_pitch}]
        set xs {}
        foreach riser $risers {
            lassign $riser rx ry rnet
            if {$rnet ne $net} continue
            rect m1 [expr {$rx - 0.145}] [expr {$ry - 0.1}] [expr {$rx + 0.145}] [expr {$ty + 0.19}]
            via via1 [expr {$rx - 0.13}] [expr {$ty - 0.13}] [expr {$rx + 0.13}] [expr {$ty + 0.13}]
            lappend xs $rx
        }
        track m2 $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        incr index
    }
    return [list $y [expr {$gate_floor + ([llength $gate_nets] - 1) * $gate_pitch + 0.75}]]
}

# Draw a track to its net's spine, or between its ends for a net without one
proc track {layer net y x_low x_high} {
    global spine_x spans
    set half [expr {$layer eq "m3" ? 0.26 : 0.2}]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        rect $layer [expr {$x_low - 0.26}] [expr {$y - $half}] [expr {$sx + 0.3}] [expr {$y + $half}]
        if {$layer eq "m3"} {
            used [expr {$x_low - 0.26}] [expr {$y - 0.26}] [expr {$sx + 0.3}] [expr {$y + 0.26}]
        } else {
            via via2 [expr {$sx - 0.2}] [expr {$y - 0.2}] [expr {$sx + 0.2}] [expr {$y + 0.2}]
            used [expr {$sx - 0.26}] [expr {$y - 0.26}] [expr {$sx + 0.26}] [expr {$y + 0.26}]
        }
        via via3 [expr {$sx - 0.2}] [expr {$y - 0.2}] [expr {$sx + 0.2}] [expr {$y + 0.2}]
        dict lappend spans $net $y
    } else {
        rect $layer [expr {$x_low - 0.26}] [expr {$y - $half}] [expr {$x_high + 0.26}] [expr {$y + $half}]
    }
}

# Record metal3 in use, for the stubs that come in from the right
proc used {x1 y1 x2 y2} {
    global metal3
    lappend metal3 [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Find the free metal3 stub height nearest y between low and high, for a stub from x_low to x_high
proc slot {y low high x_low x_high} {
    global metal3
    for {set step 0} {$step < 4000} {incr step} {
        set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        set candidate [expr {$y + $offset}]
        if {$candidate < $low || $candidate > $high} continue
        set clear 1
        foreach box $metal3 {
            lassign $box a b c d
            if {$a < $x_high + 0.3 && $c > $x_low - 0.3 && $b < $candidate + 0.56 && $d > $candidate - 0.56} {
                set clear 0
                break
            }
        }
        if {$clear} {return [grid $candidate]}
    }
    error "no free metal3 slot near $y between $low and $high"
}

# Run a metal3 stub from x left to a spine
proc stub {net y x} {
    global spine_x spans
    set sx [dict get $spine_x $net]
    rect m3 [expr {$sx - 0.3}] [expr {$y - 0.26}] $x [expr {$y + 0.26}]
    used [expr {$sx - 0.3}] [expr {$y - 0.26}] $x [expr {$y + 0.26}]
    via via3 [expr {$sx - 0.2}] [expr {$y - 0.2}] [expr {$sx + 0.2}] [expr {$y + 0.2}]
    dict lappend spans $net $y
}

# Draw a tap strip across a ring between two rows, joined to the ring in li
# Without it the middle of a row is over 15 um from a tap (LU.2, LU.3).
proc tap_strip {diffusion contact x1 x2 y} {
    rect $diffusion $x1 $y $x2 [expr {$y + 0.6}]
    rect li [expr {$x1 + 0.215}] [expr {$y + 0.215}] [expr {$x2 - 0.215}] [expr {$y + 0.385}]
    rect $contact [expr {$x1 + 0.8}] [expr {$y + 0.215}] [expr {$x2 - 0.8}] [expr {$y + 0.385}]
}

# Draw a tap ring, nsd on VDDA in the n-well or psd on VSS, with metal1 all round
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect m1 $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.8}] [expr {$y1 + 0.215}] [expr {$x2 - 0.8}] [expr {$y1 + 0.385}] \
            [expr {$x1 + 0.8}] [expr {$y2 - 0.385}] [expr {$x2 - 0.8}] [expr {$y2 - 0.215}] \
            [expr {$x1 + 0.215}] [expr {$y1 + 0.8}] [expr {$x1 + 0.385}] [expr {$y2 - 0.8}] \
            [expr {$x2 - 0.385}] [expr {$y1 + 0.8}] [expr {$x2 - 0.215}] [expr {$y2 - 0.8}]] {
        rect li [expr {$a - 0.08}] $b [expr {$c + 0.08}] $d
        rect li $a [expr {$b - 0.08}] $c [expr {$d + 0.08}]
        rect $contact $a $b $c $d
        rect mcon $a $b $c $d
    }
}

# NMOS rows, each device name w l nf nets gate
# Dummies have every terminal on their own net, so LVS drops them as shorted.
set n_rows {
    {
        {DUMMY 2 0.5 1 {VSS VSS} VSS}
        {MB 2 0.5 2 {NR1 VGP NR1} VGN}
        {MA 2 0.5 1 {VGN VSS} VGN}
        {MB 2 0.5 2 {NR1 VGP NR1} VGN}
        {DUMMY 2 0.5 1 {VSS VSS} VSS}
        {MC1 2 0.5 1 {A VSS} X}
        {SU1 1 0.15 1 {VGP SUS} SU}
        {SU2 1 0.15 1 {SUS VSS} EN}
        {SU3 0.42 1 1 {SU VSS} VGN}
        {IN 0.5 0.15 1 {ENB VSS} EN}
    }
    {
        {DUMMY 3.35 0.5 1 {VSS VSS} VSS}
        {MC4 3.35 0.5 1 {VLOCM VSS} A}
        {MC3 5.55 0.5 1 {VBPR VSS} A}
        {MC2 4 0.5 1 {Z VSS} A}
        {MC3 5.55 0.5 1 {VSS VBPR} A}
        {MC4 3.35 0.5 1 {VSS VLOCM} A}
        {DUMMY 3.35 0.5 1 {VSS VSS} VSS}
        {NV1 5 0.15 1 {VB1R VSS} VB1R}
        {NV2 5 0.15 1 {VB2R VSS} VB2R}
    }
    {
        {SF1 2 0.15 1 {VB1R VB1} FC}
        {SF2 2 0.15 1 {VB2R VB2} FC}
        {SF3 2 0.15 1 {VBPR VBP} FC}
        {KGN 1 0.15 1 {VGN VSS} ENB}
        {KA 1 0.15 1 {A VSS} ENB}
        {KB1 1 0.15 1 {VB1 VSS} ENB}
        {KB2 1 0.15 1 {VB2 VSS} ENB}
        {KLO 1 0.15 1 {VLOCM VSS} ENB}
    }
}

# PMOS rows, PZ with PO and PBP with PTR as pairs on a shared source, each on its own gate.
# Every finger keeps the schematic's width, because a narrower finger of the same
# total moves the kit model's threshold and with it each mirror ratio.
# PL stands with one finger at the west end of the VGP row and two beside PI, behind a
# dummy of their own, so its centroid falls on PB.
set p_rows [list {
    {PZO 2.5 0.25 2 {Z VDDA X} Z}
    {PBTR 10 0.25 2 {VBPR VDDA ST} VBPR}
    {IP 1 0.15 1 {ENB VDDA} EN}
    {SU4 0.42 2 1 {SU VDDA} VGN}
    {SU5 0.42 0.15 1 {SU VDDA} EN}
    {SWR 3 0.15 1 {VLOCM SR} VLOCM}
    {KGP 1 0.15 1 {VGP VDDA} EN}
    {KZ 1 0.15 1 {Z VDDA} EN}
    {KBR 1 0.15 1 {VBPR VDDA} EN}
    {KBP 1 0.15 1 {VBP VDDA} EN}
} {
    {DUMMY 8 0.5 1 {VDDA VDDA} VDDA}
    {PL 8 0.5 1 {IBL VDDA} VGP}
    {PV1 8 0.5 1 {VB1R VDDA} VGP}
    {PV2 8 0.5 1 {VB2R VDDA} VGP}
    {PA 8 0.5 1 {VGN VDDA} VGP}
    {PV1 8 0.5 1 {VB1R VDDA} VGP}
    {PV2 8 0.5 1 {VB2R VDDA} VGP}
    {PV1 8 0.5 1 {VB1R VDDA} VGP}
    {PV2 8 0.5 1 {VDDA VB2R} VGP}
    {PV1 8 0.5 1 {VDDA VB1R} VGP}
    {PB 8 0.5 1 {VDDA VGP} VGP}
    {PV2 8 0.5 1 {VDDA VB2R} VGP}
    {PV1 8 0.5 1 {VDDA VB1R} VGP}
    {DUMMY 8 0.5 1 {VDDA VDDA} VDDA}
    {PL 8 0.5 1 {VDDA IBL} VGP}
    {PL 8 0.5 1 {VDDA IBL} VGP}
    {PI 2 0.5 1 {VDDA A} VGP}
    {DUMMY 8 0.5 1 {VDDA VDDA} VDDA}
}]

# Spines, VSS and VDDA nearest the rows, then the nets of resistors and capacitors, and IBL last
set spine_nets {VSS VDDA VGP VGN ENB EN FC Z NR1 X VBPR VBP VB1R VB1 VB2R VB2 SR ST SU A AZ VLOCM IBL}
set row_right 0
foreach devices [concat $n_rows $p_rows] {
    set row_right [expr {max($row_right, [row_width $devices])}]
}
set ring_x [expr {$row_left + $row_right + 0.4}]
set spine_left [expr {$ring_x + 2.2}]
set spine_x [dict create]
set index 0
foreach net $spine_nets {
    dict set spine_x $net [expr {$spine_left + $index * $spine_pitch}]
    incr index
}
set spans [dict create]
set metal3 {}


# Draw the NMOS rows inside a VSS tap ring
set n_ring_low 2.0
set floor [expr {$n_ring_low + 1.2}]
set strips {}
foreach devices $n_rows {
    set floor [lindex [mos_row $floor nfet $devices] 1]
    lappend strips $floor
    set floor [expr {$floor + 1.3}]
}
foreach y [lrange $strips 0 end-1] {
    tap_strip psd psc 0 $ring_x [expr {$y + 0.2}]
}
set floor [expr {$floor - 1.3}]
set n_ring_high [expr {$floor + 0.6}]
tap_ring psd psc 0 $n_ring_low $ring_x $n_ring_high

# Draw the PMOS rows inside a VDDA tap ring
set p_ring_low [expr {$n_ring_high + 2.5}]
set floor [expr {$p_ring_low + 1.2}]
set strips {}
foreach devices $p_rows {
    set floor [lindex [mos_row $floor pfet $devices] 1]
    lappend strips $floor
    set floor [expr {$floor + 1.3}]
}
foreach y [lrange $strips 0 end-1] {
    tap_strip nsd nsc 0 $ring_x [expr {$y + 0.2}]
}
set p_ring_high [expr {$floor - 0.7}]
tap_ring nsd nsc 0 $p_ring_low $ring_x $p_ring_high
rect nwell -1.0 [expr {$p_ring_low - 1.0}] [expr {$ring_x + 1.0}] [expr {$p_ring_high + 1.0}]

# Tie the rings to their spines
set vss_x [dict get $spine_x VSS]
rect m1 [expr {$ring_x - 0.6}] $n_ring_low [expr {$vss_x + 0.3}] [expr {$n_ring_low + 0.6}]
stack 1 4 [expr {$vss_x - 0.2}] [expr {$n_ring_low + 0.1}] [expr {$vss_x + 0.2}] [expr {$n_ring_low + 0.5}]
used [expr {$vss_x - 0.26}] $n_ring_low [expr {$vss_x + 0.26}] [expr {$n_ring_low + 0.6}]
dict lappend spans VSS [expr {$n_ring_low + 0.3}]
set vdda_x [dict get $spine_x VDDA]
rect m1 [expr {$ring_x - 0.6}] [expr {$p_ring_high - 0.6}] [expr {$vdda_x + 0.3}] $p_ring_high
stack 1 4 [expr {$vdda_x - 0.2}] [expr {$p_ring_high - 0.5}] [expr {$vdda_x + 0.2}] [expr {$p_ring_high - 0.1}]
used [expr {$vdda_x - 0.26}] [expr {$p_ring_high - 0.6}] [expr {$vdda_x + 0.26}] $p_ring_high
dict lappend spans VDDA [expr {$p_ring_high - 0.3}]

# Resistors in columns right of the spines, each column from the bottom, name width length nets, bottom end first
# The short resistors stand above the long ones in three columns, because the block
# must end west of the macro's VDDA ring.
set spine_right [expr {[dict get $spine_x [lindex $spine_nets end]] + 1.5}]
set resistor_columns [list \
    [list [list R1 1p41 $r1_l {VSS NR1}] [list RH 0p35 7 {SR ST}] [list RZ 0p69 4.2 {A AZ}]] \
    [list [list R2 0p35 70 {VSS X}] [list RF2 0p35 20 {VB2 VB2R}]] \
    [list [list RF3 0p35 34 {VBP VBPR}] [list RF1 0p35 24 {VB1 VB1R}]]]
set rail_low 0
set res_floor 1.5
set res_gap 1.0
set cursor $spine_right
foreach column $resistor_columns {
    # Centre the column on its widest resistor
    set half 0
    foreach entry $column {
        set half [expr {max($half, [string map {p .} [lindex $entry 1]] / 2.0 + 0.775)}]
    }
    set x [expr {$cursor + $half}]

    # Stack the column, each end's stub kept within its own resistor's span
    set base $res_floor
    foreach entry $column {
        lassign $entry name width length nets
        set head [expr {$width eq "1p41" ? 0.655 : 0.125}]
        set y [expr {$base + $length / 2.0 + 2.86}]
        set top [expr {$base + $length + 5.72}]
        place sky130_fd_pr__res_high_po_$width [list l $length] $x $y
        foreach end {-1 1} net $nets {
            set hy [expr {$y + $end * ($length / 2.0 + 1.0)}]
            if {$net eq "VSS"} {
                rect m1 [expr {$x - $head}] [expr {$rail_low + 0.1}] [expr {$x + $head}] $hy
                stack 1 4 [expr {$x - 0.2}] [expr {$rail_low + 0.2}] [expr {$x + 0.2}] [expr {$rail_low + 0.6}]
                used [expr {$x - 0.26}] $rail_low [expr {$x + 0.26}] [expr {$rail_low + 0.8}]
                continue
            }
            set sy [slot $hy [expr {$base - 0.3}] [expr {$top - 0.2}] [dict get $spine_x $net] [expr {$x + 0.26}]]
            column_via $x [expr {$hy - 0.19}] [expr {$hy + 0.19}]
            rect m2 [expr {$x - 0.13}] [expr {min($hy, $sy) - 0.2}] [expr {$x + 0.13}] [expr {max($hy, $sy) + 0.2}]
            via via2 [expr {$x - 0.2}] [expr {$sy - 0.2}] [expr {$x + 0.2}] [expr {$sy + 0.2}]
            stub $net $sy [expr {$x + 0.26}]
        }
        set base [expr {$top + $res_gap}]
    }
    set cursor [expr {$x + $half + 0.4}]
}

# Capacitors in one column, right-aligned so their bottom-plate strips line up on VSS
set caps {{CF2 22 VB2} {CA 22 AZ} {CF3 22 VBP} {CF1 16 VB1} {CLO 16 VLOCM} {CSU 5 SU}}
set cap_right [expr {$cursor + 1.5 + 22 + 1.86}]
set y_low 1.0
foreach entry $caps {
    lassign $entry name size net
    set half_x [expr {$size / 2.0 + 0.93}]
    set cx [expr {$cap_right - $half_x}]
    set cy [expr {$y_low + $size / 2.0 + 0.2}]
    place sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] $cx $cy
    set left [expr {$cx - $half_x}]

    # Take the top plate out in metal4 and down to a metal3 stub
    # The landing keeps 1.2 um from the bottom plate and 1.34 um from the MIM layer.
    set sy [slot $cy [expr {$cy - $size / 2.0 + 0.5}] [expr {$cy + $size / 2.0 - 0.5}] [dict get $spine_x $net] [expr {$left - 1.54}]]
    rect m4 [expr {$left - 2.1}] [expr {$sy - 0.26}] [expr {$left + 1.0}] [expr {$sy + 0.26}]
    via via3 [expr {$left - 2.0}] [expr {$sy - 0.2}] [expr {$left - 1.6}] [expr {$sy + 0.2}]
    stub $net $sy [expr {$left - 1.6}]
    set y_low [expr {$cy + $size / 2.0 + 0.2 + 1.6}]
}
set cap_top [expr {$y_low - 1.6}]

# Join the bottom plates on VSS and run the rail under everything to the VSS spine
rect m4 [expr {$cap_right - 0.5}] $rail_low [expr {$cap_right - 0.02}] [expr {$cap_top - 0.2}]
rect m4 [expr {$vss_x - 0.3}] $rail_low [expr {$cap_right - 0.02}] [expr {$rail_low + 0.8}]
dict lappend spans VSS [expr {$rail_low + 0.4}]

# Draw the spines and label every port and probed net on them
dict for {net ys} $spans {
    set x [dict get $spine_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m4 [expr {$x - $spine_width / 2.0}] $low [expr {$x + $spine_width / 2.0}] $high
    tag $net m4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$low + 0.4}]
}

write_views mix_bias

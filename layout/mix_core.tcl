# moomix core layout

# Device sizes of spice/mix_core.spice, w a finger and nf a device
set gm_w 5;          set gm_l 0.15;     set gm_nf 20
set tail_w 10;       set tail_l 0.25;   set tail_nf 48
set quad_w 5;        set quad_l 0.15;   set quad_nf 24
set switch_w 2;      set switch_l 0.15
set rb2_l 22;        set rlo_l 11;      set load_l 2.3
set cb_size 24.5;    set cb1_size 30
set cc_size 22.58;   set lo_cap_size 22;  set filter_size 26.82

# Floorplan rows, the lanes are set from the row widths below
set cap_gap 1.6
set gm_x 7.0
set gm_y 29.0
set tail_y 46.0
set tail_pitch 12.0
set quad_y 67.4
set quad_pitch 6.9
set ring_bottom 39.4
set ring_top 77.9

load mix_core -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# Set the lanes from the widest of the tail and quad rows
set tail_gen_nf [expr {$tail_nf + 2}]
set quad_gen_nf [expr {$quad_nf + 1}]
set quad_half_x [expr {$quad_gen_nf / 2.0 * [pitch $quad_l] + 0.32}]
set row_half [expr {max($tail_gen_nf / 2.0 * [pitch $tail_l], 2 * $quad_half_x - 0.32)}]
set ring_x [expr {$row_half + 0.58}]
set lane_x [expr {$ring_x + 2.2}]
set gate_x [expr {$lane_x + 3.2}]
set fc_x [expr {$lane_x + 5.8}]
set cap_edge [expr {$lane_x + 7.2}]
set rail_x [expr {$cap_edge + $cb1_size + 2.3}]
set riser_x [expr {$cap_edge - 2.7}]

# Metal4 into a capacitor's top plate and metal3 into its bottom plate, from the inner edge
proc top_plate {side y_low y_high x_inner} {
    global cap_edge
    side_rect $side m4 [expr {$cap_edge + 1.4}] $y_low $x_inner $y_high
}

proc bottom_plate {side y_low y_high x_inner} {
    global cap_edge
    side_rect $side m3 [expr {$cap_edge + 1.0}] $y_low $x_inner $y_high
}

# Capacitor column, inner bottom-plate edge at cap_edge, bottom-plate strip outward
proc cap {side size y_low} {
    global cap_edge
    set half [expr {$size / 2.0}]
    set x [expr {$side * ($cap_edge + $half + 0.93)}]
    set y [expr {$y_low + $half + 0.2}]
    place sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] $x $y [expr {$side < 0 ? "h" : ""}]
    return $y
}

# Place the capacitor columns and CB
set y_low 0
set cb1_y [cap -1 $cb1_size $y_low]
set y_low [expr {$y_low + $cb1_size + 0.4 + $cap_gap}]
proc cap_rows {size units} {
    global y_low cap_gap
    set rows {}
    for {set unit 0} {$unit < $units} {incr unit} {
        foreach side {-1 1} {set y [cap $side $size $y_low]}
        lappend rows $y
        set y_low [expr {$y_low + $size + 0.4 + $cap_gap}]
    }
    return $rows
}
set cc_y [cap_rows $cc_size 2]
set lo_cap_y [lindex [cap_rows $lo_cap_size 1] 0]
set filter_y [cap_rows $filter_size 2]
set core_top [expr {$y_low - $cap_gap}]
set cb_y [expr {$cb_size / 2.0 + 0.2}]
place sky130_fd_pr__cap_mim_m3_1 [list w $cb_size l $cb_size] 0 $cb_y

# Join the two units of each coupling and filter capacitor
foreach side {-1 1} {
    foreach pair [list $cc_y $filter_y] size [list $cc_size $filter_size] {
        set half [expr {$size / 2.0}]
        set gap_low [expr {[lindex $pair 0] + $half + 0.2}]
        set gap_high [expr {[lindex $pair 1] - $half - 0.2}]
        set x_plate [expr {$cap_edge + 0.93 + $half}]
        side_rect $side m3 $cap_edge [expr {$gap_low - 0.1}] [expr {$x_plate + $half + 0.93}] [expr {$gap_high + 0.1}]
        side_rect $side m4 [expr {$cap_edge + 0.5}] [expr {$gap_low - 0.6}] [expr {$x_plate + $half - 0.5}] [expr {$gap_high + 0.6}]
    }
}

# Place the Gm stage, M1 left and M2 right
set gm_params [list w $gm_w l $gm_l nf $gm_nf guard 1 viagb 100 viagt 100]
place sky130_fd_pr__nfet_01v8 $gm_params [expr {-$gm_x}] $gm_y
place sky130_fd_pr__nfet_01v8 $gm_params $gm_x $gm_y
set gm_top [pad_span nfet $gm_w 1]
set gm_bottom [pad_span nfet $gm_w -1]
set gm_ring [expr {$gm_w / 2.0 + 0.67}]
set gm_edge [expr {[finger_x $gm_nf $gm_l [expr {$gm_nf - 1}]] + 0.145}]
foreach side {-1 1} {
    set center [expr {$side * $gm_x}]

    # Join drains on the upper bar, sources on the lower
    for {set j 0} {$j <= $gm_nf} {incr j} {
        set x [expr {$center + [column_x $gm_nf $gm_l $j]}]
        if {$j % 2} {
            column_via $x [expr {$gm_y + 0.15}] [expr {$gm_y + 2.4}]
        } else {
            column_via $x [expr {$gm_y - 2.4}] [expr {$gm_y - 0.15}]
        }
    }
    side_rect $side m2 [expr {$gm_x + [column_x $gm_nf $gm_l 0] - 0.13}] [expr {$gm_y + 0.15}] [expr {$riser_x + 1.2}] [expr {$gm_y + 2.4}]

    # Join the gate pads outside the guard ring
    set x_join [expr {$center + $side * ($gm_edge + 1.35)}]
    foreach span [list $gm_top $gm_bottom] {
        set low [expr {$gm_y + [lindex $span 0]}]
        set high [expr {$gm_y + [lindex $span 1]}]
        side_rect $side m1 [expr {$gm_x - $gm_edge}] $low [expr {$gm_x + $gm_edge + 1.5}] $high
    }
    side_rect $side m1 [expr {$gm_x + $gm_edge + 1.2}] [expr {$gm_y + [lindex $gm_bottom 0]}] \
        [expr {$gm_x + $gm_edge + 1.5}] [expr {$gm_y + [lindex $gm_top 1]}]

    # Take the drain up into the coupling capacitor's bottom plate
    side_rect $side m3 $riser_x [expr {$gm_y + 0.15}] [expr {$riser_x + 1.2}] 33.5
    via via2 [expr {$side * ($riser_x + 0.15)}] [expr {$gm_y + 0.3}] [expr {$side * ($riser_x + 1.05)}] [expr {$gm_y + 2.25}]
    bottom_plate $side 32.3 33.5 $riser_x
}

# Drop RFIN from M1's sources into the bottom plate of CB
rect m2 [expr {-$gm_x - $gm_edge - 0.3}] [expr {$gm_y - 2.4}] [expr {-$gm_x + $gm_edge + 0.3}] [expr {$gm_y - 0.15}]
rect m3 [expr {-$gm_x - $gm_edge}] 24.0 [expr {-$gm_x + $gm_edge}] [expr {$gm_y - 0.15}]
via via2 [expr {-$gm_x - $gm_edge + 0.2}] [expr {$gm_y - 2.25}] [expr {-$gm_x + $gm_edge - 0.2}] [expr {$gm_y - 0.3}]

# Run VB1 from M1's gate to the top plate of CB1
set join_x [expr {-$gm_x - $gm_edge - 1.35}]
rect m1 [expr {$join_x - 0.15}] [expr {$gm_y + 2.5}] [expr {$join_x + 0.15}] 33.6
stack 1 4 [expr {$join_x - 0.2}] 33.0 [expr {$join_x + 0.2}] 33.4
rect m4 -16.8 32.8 [expr {$join_x + 0.3}] 33.6
rect m4 -16.8 27.5 -15.6 33.6
top_plate -1 27.5 28.5 15.6

# Tie M1's guard ring to the bottom plate of CB1
set ring_low [expr {$gm_y - $gm_ring - 0.23}]
rect m1 -9.0 [expr {$ring_low - 0.45}] -8.4 [expr {$ring_low + 0.1}]
via via1 -8.9 [expr {$ring_low - 0.35}] -8.5 $ring_low
rect m2 -16.6 [expr {$ring_low - 0.45}] -8.4 [expr {$ring_low + 0.1}]
via via2 -16.5 [expr {$ring_low - 0.35}] -16.1 $ring_low
bottom_plate -1 [expr {$ring_low - 0.45}] [expr {$ring_low + 0.1}] 16.0

# Tie M2's sources and guard ring to the right VSS rail
rect m2 [expr {$gm_x - $gm_edge - 0.3}] [expr {$gm_y - 2.4}] [expr {$rail_x + 0.6}] [expr {$gm_y - 0.15}]
rect m1 8.4 [expr {$ring_low - 0.45}] 9.0 [expr {$ring_low + 0.1}]
via via1 8.5 [expr {$ring_low - 0.35}] 8.9 $ring_low
rect m2 8.4 [expr {$ring_low - 0.45}] 9.0 [expr {$gm_y - 2.0}]
stack 2 4 [expr {$rail_x + 0.2}] [expr {$gm_y - 2.2}] [expr {$rail_x + 1.0}] [expr {$gm_y - 0.35}]

# Run G2 from M2's gate to the top plate of CB and on to RB2 and SB2.
# The via stack sits below the source bar, which crosses the gate join.
set join_x [expr {$gm_x + $gm_edge + 1.35}]
rect m1 [expr {$join_x - 0.15}] 25.8 [expr {$join_x + 0.15}] [expr {$gm_y - 2.5}]
stack 1 4 [expr {$join_x - 0.2}] 25.9 [expr {$join_x + 0.2}] 26.3
rect m4 9.5 24.0 11.0 26.9

# Place RB2, G2 at its upper end
set rb2_x [expr {$cap_edge + 4.0}]
set rb2_y 13.8
set rb2_pad [expr {$rb2_l / 2.0}]
place sky130_fd_pr__res_high_po_0p35 [list l $rb2_l viagb 100] $rb2_x $rb2_y
stack 1 4 [expr {$rb2_x - 0.2}] [expr {$rb2_y + $rb2_pad + 0.2}] [expr {$rb2_x + 0.2}] [expr {$rb2_y + $rb2_pad + 0.6}]

# Place SB2 across RB2, gate on FC.
# Its spare lower gate pad is widened, because alone it is under the metal1 minimum area.
set sb2_x [expr {$cap_edge + 8.0}]
set sb2_y 21.0
place sky130_fd_pr__nfet_01v8 [list w $switch_w l $switch_l nf 1 guard 1 viagr 100] $sb2_x $sb2_y
set pad [pad_span nfet $switch_w -1]
rect m1 [expr {$sb2_x - 0.145}] [expr {$sb2_y + [lindex $pad 0] - 0.15}] [expr {$sb2_x + 0.145}] [expr {$sb2_y + [lindex $pad 1]}]
set source_x [expr {$sb2_x + 0.22}]
set drain_x [expr {$sb2_x - 0.22}]
column_via $source_x [expr {$sb2_y - 0.9}] [expr {$sb2_y - 0.4}]
rect m2 [expr {$source_x - 0.13}] [expr {$sb2_y - 0.9}] [expr {$source_x + 0.27}] 26.0
stack 2 4 [expr {$source_x - 0.13}] 25.5 [expr {$source_x + 0.27}] 25.9
rect m4 9.5 25.3 [expr {$source_x + 0.78}] 26.9
column_via $drain_x [expr {$sb2_y - 0.5}] [expr {$sb2_y + 0.4}]
rect m2 [expr {$drain_x - 0.43}] 1.5 [expr {$drain_x + 0.13}] [expr {$sb2_y + 0.4}]
rect m2 [expr {$rb2_x - 0.2}] 1.5 [expr {$drain_x + 0.13}] 2.1
via via1 [expr {$rb2_x - 0.15}] 1.6 [expr {$rb2_x + 0.15}] 2.0
tag VB2 m2 [expr {$drain_x - 0.43}] 5.0 [expr {$drain_x - 0.13}] 5.5

# Run FC from SB2's gate to its lane
set fc_pad [pad_span nfet $switch_w 1]
rect m1 [expr {$sb2_x - 0.145}] [expr {$sb2_y + [lindex $fc_pad 0]}] [expr {$sb2_x + 0.145}] 23.6
rect m1 $fc_x 23.3 [expr {$sb2_x + 0.145}] 23.6

# Place the tail rows
set tail_params [list w $tail_w l $tail_l nf $tail_gen_nf guard 0]
set half_nf [expr {$tail_nf / 2 + 1}]
set tail_end [expr {$tail_w / 2.0}]
set tail_top [pad_span pfet $tail_w 1]
set tail_bottom [pad_span pfet $tail_w -1]
foreach row {0 1} {
    set y [expr {$tail_y + $row * $tail_pitch}]
    place sky130_fd_pr__pfet_01v8 $tail_params 0 $y

    # Join the columns: VDDA odd, drains SP and SN in pairs, mirrored about the centre
    for {set j 0} {$j <= $tail_gen_nf} {incr j} {
        set k [expr {$j <= $half_nf ? $j : $tail_gen_nf - $j}]
        set x [column_x $tail_gen_nf $tail_l $j]
        if {$k <= 1 || $k % 2} {
            column_via $x [expr {$y - 1.5}] [expr {$y + 1.5}]
        } elseif {($k / 2) % 2} {
            column_via $x [expr {$y + 1.9}] [expr {$y + 4.9}]
        } else {
            column_via $x [expr {$y - 4.9}] [expr {$y - 1.9}]
        }
    }
    set x_end [expr {[column_x $tail_gen_nf $tail_l $tail_gen_nf] + 0.2}]
    set x_trunk [expr {$lane_x + 1.1}]
    rect m2 [expr {-$x_trunk}] [expr {$y + 1.9}] $x_end [expr {$y + 4.9}]
    rect m2 [expr {-$x_end}] [expr {$y - 4.9}] $x_trunk [expr {$y - 1.9}]
    via via2 [expr {-$lane_x - 1.05}] [expr {$y + 2.0}] [expr {-$lane_x - 0.15}] [expr {$y + 4.8}]
    via via2 [expr {$lane_x + 0.15}] [expr {$y - 4.8}] [expr {$lane_x + 1.05}] [expr {$y - 2.0}]
    rect m2 [expr {-$ring_x - 0.6}] [expr {$y - 1.5}] [expr {$ring_x + 0.6}] [expr {$y + 1.5}]
    foreach side {-1 1} {
        via via1 [expr {$side * ($ring_x + 0.17)}] [expr {$y - 1.4}] [expr {$side * ($ring_x + 0.43)}] [expr {$y + 1.4}]
    }

    # Tie the end dummies to VDDA
    set last [expr {$tail_gen_nf - 1}]
    dummy_tie [column_x $tail_gen_nf $tail_l 0] [column_x $tail_gen_nf $tail_l 1] \
        [finger_x $tail_gen_nf $tail_l 0] [expr {$y - $tail_end}] [expr {$y + [lindex $tail_bottom 0]}]
    dummy_tie [column_x $tail_gen_nf $tail_l $tail_gen_nf] [column_x $tail_gen_nf $tail_l $last] \
        [finger_x $tail_gen_nf $tail_l $last] [expr {$y + $tail_end}] [expr {$y + [lindex $tail_top 1]}]

    # Strap VBP out to the left
    gate_strap [finger_x $tail_gen_nf $tail_l 1] [finger_x $tail_gen_nf $tail_l [expr {$last - 2}]] \
        [expr {$y + [lindex $tail_top 0]}] [expr {$y + [lindex $tail_top 1]}] 1 [expr {-$gate_x - 0.7}]
    gate_strap [finger_x $tail_gen_nf $tail_l 2] [finger_x $tail_gen_nf $tail_l [expr {$last - 1}]] \
        [expr {$y + [lindex $tail_bottom 0]}] [expr {$y + [lindex $tail_bottom 1]}] -1 [expr {-$gate_x - 0.7}]
    foreach span [list $tail_top $tail_bottom] offset {0.1 -0.1} {
        set low [expr {$y + [lindex $span 0] + ($offset < 0 ? -0.2 : 0)}]
        set high [expr {$y + [lindex $span 1] + ($offset > 0 ? 0.2 : 0)}]
        via via2 [expr {-$gate_x - 0.7}] [expr {$low + 0.07}] [expr {-$gate_x - 0.1}] [expr {$high - 0.07}]
    }
}
set tail_low [expr {$tail_y + [lindex $tail_bottom 0] - 0.3}]
set tail_high [expr {$tail_y + $tail_pitch + [lindex $tail_top 1] + 0.3}]
rect m3 [expr {-$gate_x - 0.8}] $tail_low [expr {-$gate_x}] $tail_high
tag VBP m3 [expr {-$gate_x - 0.8}] 50.0 [expr {-$gate_x}] 50.5

# Place the quad rows.
# Each row is two mirrored halves with a dummy at each end. Row A runs SP IFP SN IFN
# from the ends, row B the same with P and N exchanged, so every device has half
# its fingers in each row, centred on the row. A dummy's gate is tied to its own source
# net, so LVS drops it as a shorted device, where a gate on VDDA would leave it in.
set quad_params [list w $quad_w l $quad_l nf $quad_gen_nf guard 0]
set quad_end [expr {$quad_w / 2.0}]
set quad_top [pad_span pfet $quad_w 1]
set quad_bottom [pad_span pfet $quad_w -1]
set bars [dict create IFP {1.425 2.4} SP {0.15 1.125} SN {-1.125 -0.15} IFN {-2.4 -1.425}]
set trunks [dict create]
foreach side {-1 1} source {SP SN} drain {IFP IFN} {
    dict set trunks $source [lsort -real [list [expr {$side * $lane_x}] [expr {$side * ($lane_x + 1.2)}]]]
    dict set trunks $drain [lsort -real [list [expr {$side * ($lane_x + 1.6)}] [expr {$side * ($lane_x + 2.8)}]]]
}
foreach row {B A} {
    set y [expr {$quad_y + ($row eq "A" ? $quad_pitch : 0)}]
    if {$row eq "A"} {set order {IFN SP IFP SN}} else {set order {IFP SN IFN SP}}
    foreach side {-1 1} {
        set center [expr {$side * $quad_half_x}]
        place sky130_fd_pr__pfet_01v8 $quad_params $center $y [expr {$side > 0 ? "h" : ""}]
        for {set j 0} {$j <= $quad_gen_nf} {incr j} {
            set x [expr {$center - $side * [column_x $quad_gen_nf $quad_l $j]}]
            set net [lindex $order [expr {max($j, 1) % 4}]]
            set span [dict get $bars $net]
            column_via $x [expr {$y + [lindex $span 0]}] [expr {$y + [lindex $span 1]}]
        }
        set column_0 [expr {$center - $side * [column_x $quad_gen_nf $quad_l 0]}]
        set column_1 [expr {$center - $side * [column_x $quad_gen_nf $quad_l 1]}]
        set finger_0 [expr {$center - $side * [finger_x $quad_gen_nf $quad_l 0]}]
        dummy_tie $column_0 $column_1 $finger_0 [expr {$y - $quad_end}] [expr {$y + [lindex $quad_bottom 0]}]
    }

    # Run the source and drain bars out to their trunks
    set x_end [expr {$quad_half_x - [column_x $quad_gen_nf $quad_l 0] + 0.2}]
    dict for {net span} $bars {
        set trunk [dict get $trunks $net]
        set x_trunk [expr {[lindex $trunk 0] < 0 ? [lindex $trunk 0] + 0.1 : [lindex $trunk 1] - 0.1}]
        set x_row [expr {[lindex $trunk 0] < 0 ? $x_end : -$x_end}]
        set low [expr {$y + [lindex $span 0]}]
        set high [expr {$y + [lindex $span 1]}]
        rect m2 $x_trunk $low $x_row $high
        via via2 [expr {[lindex $trunk 0] + 0.15}] [expr {$low + 0.06}] [expr {[lindex $trunk 1] - 0.15}] [expr {$high - 0.06}]
    }

    # Strap GP over the top pads to the left, GN under the bottom pads to the right
    set first [expr {-$quad_half_x + [finger_x $quad_gen_nf $quad_l 1]}]
    gate_strap $first [expr {-$first}] [expr {$y + [lindex $quad_top 0]}] [expr {$y + [lindex $quad_top 1]}] 1 [expr {-$gate_x - 0.7}]
    set first [expr {-$quad_half_x + [finger_x $quad_gen_nf $quad_l 2]}]
    gate_strap $first [expr {-$first}] [expr {$y + [lindex $quad_bottom 0]}] [expr {$y + [lindex $quad_bottom 1]}] -1 [expr {$gate_x + 0.7}]
    via via2 [expr {-$gate_x - 0.7}] [expr {$y + [lindex $quad_top 0] + 0.07}] [expr {-$gate_x - 0.1}] [expr {$y + [lindex $quad_top 1] + 0.13}]
    via via2 [expr {$gate_x + 0.1}] [expr {$y + [lindex $quad_bottom 0] - 0.13}] [expr {$gate_x + 0.7}] [expr {$y + [lindex $quad_bottom 1] - 0.07}]
}

# Draw the trunks of the quad and tails
set quad_low [expr {$quad_y - 2.5}]
set quad_high [expr {$quad_y + $quad_pitch + 2.5}]
foreach side {-1 1} source {SP SN} drain {IFP IFN} gate {GP GN} {
    set trunk [dict get $trunks $source]
    rect m3 [lindex $trunk 0] [expr {$tail_y - 5.0}] [lindex $trunk 1] $quad_high
    set trunk [dict get $trunks $drain]
    rect m3 [lindex $trunk 0] $quad_low [lindex $trunk 1] [lindex $filter_y 1]
    side_rect $side m3 $gate_x [expr {$quad_y + [lindex $quad_bottom 0] - 0.3}] [expr {$gate_x + 0.8}] 84.6
    tag $source m3 [expr {$side * ($lane_x + 0.4)}] 60.0 [expr {$side * ($lane_x + 0.8)}] 60.5
    tag $drain m3 [expr {$side * ($lane_x + 2.0)}] 100.0 [expr {$side * ($lane_x + 2.4)}] 100.5
    tag $gate m3 [expr {$side * ($gate_x + 0.2)}] 80.0 [expr {$side * ($gate_x + 0.6)}] 80.5
}

# Join the coupling capacitor top plates to SP and SN, as wide as the join between the units
foreach side {-1 1} {
    set y [expr {[lindex $cc_y 0] + $cc_size / 2.0 + 0.4}]
    top_plate $side [expr {$y - 0.8}] [expr {$y + 2.0}] [expr {$lane_x + 1.1}]
    via via3 [expr {$side * ($lane_x + 0.15)}] [expr {$y + 0.3}] [expr {$side * ($lane_x + 1.05)}] [expr {$y + 1.3}]
}

# Draw the n-well and its VDDA ring
set well_x [expr {$ring_x + 1.0}]
rect nwell [expr {-$well_x}] [expr {$ring_bottom - 0.4}] $well_x [expr {$ring_top + 1.0}]
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring_x - 0.6}] $ring_bottom [expr {$ring_x + 0.6}] [expr {$ring_bottom + 0.6}] \
        [expr {-$ring_x - 0.6}] $ring_top [expr {$ring_x + 0.6}] [expr {$ring_top + 0.6}] \
        [expr {-$ring_x - 0.6}] $ring_bottom [expr {-$ring_x}] [expr {$ring_top + 0.6}] \
        $ring_x $ring_bottom [expr {$ring_x + 0.6}] [expr {$ring_top + 0.6}]] {
    rect nsd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring_x + 0.2}] [expr {$ring_bottom + 0.215}] [expr {$ring_x - 0.2}] [expr {$ring_bottom + 0.385}] \
        [expr {-$ring_x + 0.2}] [expr {$ring_top + 0.215}] [expr {$ring_x - 0.2}] [expr {$ring_top + 0.385}] \
        [expr {-$ring_x - 0.385}] [expr {$ring_bottom + 0.8}] [expr {-$ring_x - 0.215}] [expr {$ring_top - 0.2}] \
        [expr {$ring_x + 0.215}] [expr {$ring_bottom + 0.8}] [expr {$ring_x + 0.385}] [expr {$ring_top - 0.2}]] {
    rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    rect nsc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}
tag VDDA m1 -0.5 [expr {$ring_top + 0.1}] 0.5 [expr {$ring_top + 0.5}]

# Join the LO capacitor top plates to GP and GN
foreach side {-1 1} {
    set y [expr {$lo_cap_y - $lo_cap_size / 2.0 + 1.0}]
    top_plate $side $y [expr {$y + 1.0}] $gate_x
    via via3 [expr {$side * ($gate_x + 0.15)}] [expr {$y + 0.1}] [expr {$side * ($gate_x + 0.65)}] [expr {$y + 0.9}]
}

# Place RLP and RLN from VLOCM, SLP and SLN across them
set rlo_x 6.0
set rlo_y 93.0
set rlo_pad [expr {$rlo_l / 2.0}]
set slo_x 2.5
set slo_y 95.0
foreach side {-1 1} gate {GP GN} {
    place sky130_fd_pr__res_high_po_0p35 [list l $rlo_l viagb 100] [expr {$side * $rlo_x}] $rlo_y
    place sky130_fd_pr__nfet_01v8 [list w $switch_w l $switch_l nf 1 guard 1 viagl 100] [expr {$side * $slo_x}] $slo_y [expr {$side < 0 ? "" : "h"}]

    # Run the gate net along y 84 to the resistor and the switch source
    side_rect $side m2 [expr {$gate_x + 0.8}] 84.0 [expr {$slo_x - 0.41}] 84.6
    via via2 [expr {$side * ($gate_x + 0.15)}] 84.05 [expr {$side * ($gate_x + 0.65)}] 84.55
    side_rect $side m2 [expr {$rlo_x - 0.2}] 84.0 [expr {$rlo_x + 0.2}] [expr {$rlo_y - $rlo_pad - 1.0}]
    via via1 [expr {$side * ($rlo_x - 0.15)}] [expr {$rlo_y - $rlo_pad - 1.8}] [expr {$side * ($rlo_x + 0.15)}] [expr {$rlo_y - $rlo_pad - 1.3}]
    side_rect $side m2 [expr {$slo_x - 0.41}] 84.0 [expr {$slo_x - 0.09}] [expr {$slo_y - 0.3}]
    column_via [expr {$side * ($slo_x - 0.22)}] [expr {$slo_y - 0.9}] [expr {$slo_y - 0.4}]

    # Join VLOCM across the upper ends and the switch drains
    via via1 [expr {$side * ($rlo_x - 0.15)}] [expr {$rlo_y + $rlo_pad + 1.3}] [expr {$side * ($rlo_x + 0.15)}] [expr {$rlo_y + $rlo_pad + 1.8}]
    side_rect $side m2 [expr {$rlo_x - 0.2}] [expr {$rlo_y + $rlo_pad + 1.0}] [expr {$rlo_x + 0.2}] 102.4
    column_via [expr {$side * ($slo_x + 0.22)}] [expr {$slo_y + 0.4}] [expr {$slo_y + 0.9}]
    side_rect $side m2 [expr {$slo_x + 0.09}] [expr {$slo_y + 0.4}] [expr {$slo_x + 0.41}] 102.4
    set pad [pad_span nfet $switch_w -1]
    side_rect $side m1 [expr {$slo_x - 0.145}] [expr {$slo_y + [lindex $pad 0] - 0.15}] [expr {$slo_x + 0.145}] [expr {$slo_y + [lindex $pad 1]}]
}
rect m2 [expr {-$rlo_x - 0.2}] 101.8 [expr {$rlo_x + 0.2}] 102.4
tag VLOCM m2 -0.5 101.8 0.5 102.4

# Run FC over both switches and down the lane, clear of their guard rings
set fc_pad [pad_span nfet $switch_w 1]
foreach side {-1 1} {
    side_rect $side m1 [expr {$slo_x - 0.145}] [expr {$slo_y + [lindex $fc_pad 0]}] [expr {$slo_x + 0.145}] 97.5
}
rect m1 [expr {-$slo_x - 0.145}] 97.2 [expr {$fc_x + 0.4}] 97.5
rect m1 $fc_x 23.3 [expr {$fc_x + 0.4}] 97.5
tag FC m1 $fc_x 60.0 [expr {$fc_x + 0.4}] 60.5

# Place the IF loads
set load_x 6.0
set load_y 112.0
foreach side {-1 1} drain {IFP IFN} {
    place sky130_fd_pr__res_high_po_5p73 [list l $load_l viagb 100] [expr {$side * $load_x}] $load_y
    set pad_low [expr {$load_y + $load_l / 2.0 - 0.025}]
    side_rect $side m3 [expr {$lane_x + 1.7}] [expr {$pad_low + 0.3}] [expr {$load_x - 0.5}] [expr {$pad_low + 1.7}]
    stack 1 3 [expr {$side * ($load_x - 0.4)}] [expr {$pad_low + 0.4}] [expr {$side * ($load_x + 0.4)}] [expr {$pad_low + 1.6}]

    # Tie the lower end to the guard ring and the filter capacitor's bottom plate
    set ring_low [expr {$load_y - 3.91}]
    side_rect $side m1 [expr {$load_x - 0.5}] [expr {$ring_low}] [expr {$load_x + 0.5}] [expr {$load_y - $load_l / 2.0 + 0.1}]
    side_rect $side m1 [expr {$load_x - 3.4}] [expr {$ring_low - 0.4}] [expr {$load_x - 2.6}] [expr {$ring_low + 0.23}]
    via via1 [expr {$side * ($load_x - 3.3)}] [expr {$ring_low - 0.3}] [expr {$side * ($load_x - 2.7)}] [expr {$ring_low + 0.1}]
    side_rect $side m2 [expr {$cap_edge + 0.3}] [expr {$ring_low - 0.4}] [expr {$load_x - 3.4}] [expr {$ring_low + 0.2}]
    via via2 [expr {$side * ($cap_edge - 0.3)}] [expr {$ring_low - 0.3}] [expr {$side * ($cap_edge + 0.2)}] [expr {$ring_low + 0.1}]
    bottom_plate $side [expr {$ring_low - 0.4}] [expr {$ring_low + 0.2}] [expr {$cap_edge - 0.4}]

    # Join the drain trunk to both filter capacitor top plates
    set trunk [dict get $trunks $drain]
    foreach y $filter_y {
        top_plate $side [expr {$y - 0.6}] [expr {$y + 0.6}] [expr {min(abs([lindex $trunk 0]), abs([lindex $trunk 1]))}]
        via via3 [expr {[lindex $trunk 0] + 0.1}] [expr {$y - 0.5}] [expr {[lindex $trunk 1] - 0.1}] [expr {$y + 0.5}]
    }
}

# Draw the VSS rails on the outer strips of CB1 and the filter capacitors, joined under the core
foreach side {-1 1} {
    side_rect $side m4 $rail_x -2.0 [expr {$rail_x + 1.2}] $core_top
    foreach y $filter_y {
        set strip [expr {$cap_edge + $filter_size + 0.93 + 0.43}]
        side_rect $side m4 $strip [expr {$y - 3.0}] [expr {$rail_x + 0.5}] [expr {$y + 3.0}]
    }
}
rect m4 [expr {-$rail_x - 1.2}] -2.0 [expr {$rail_x + 1.2}] -0.8
set strip [expr {$cap_edge + $cb1_size + 0.93 + 0.43}]
side_rect -1 m4 $strip [expr {$cb1_y - 3.0}] [expr {$rail_x + 0.5}] [expr {$cb1_y + 3.0}]
stack 1 4 [expr {$rb2_x - 0.2}] -1.85 [expr {$rb2_x + 0.2}] -0.95
rect m1 [expr {$rb2_x - 0.3}] -1.95 [expr {$rb2_x + 0.3}] [expr {$rb2_y - $rb2_pad - 2.6}]
tag VSS m4 -0.5 -1.9 0.5 -0.9

# Label the ports not named above
tag RFIN m3 -9.0 24.5 -8.0 25.0
tag TP m3 [expr {-$riser_x - 1.1}] 31.0 [expr {-$riser_x - 0.1}] 31.5
tag TN m3 [expr {$riser_x + 0.1}] 31.0 [expr {$riser_x + 1.1}] 31.5
tag VB1 m4 -16.7 30.0 -15.7 30.5
tag LOP m3 [expr {-$cap_edge}] [expr {$lo_cap_y - 0.5}] [expr {-$cap_edge - 0.5}] [expr {$lo_cap_y + 0.5}]
tag LON m3 $cap_edge [expr {$lo_cap_y - 0.5}] [expr {$cap_edge + 0.5}] [expr {$lo_cap_y + 0.5}]

write_views mix_core

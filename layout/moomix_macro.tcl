# moomix hard macro

# Block origins in the macro, um
set core_x 74.0;   set core_y 15.0
set bias_x 145.0;  set bias_y 13.0
set logic_x 212.0; set logic_y 132.0
set width 261.0;   set height 189.0

# Supply rings, VSS outside VDDA, horizontal sides on metal5 and vertical sides on metal4
set vss_ring {1.0 4.0}
set vdda_ring {6.0 9.0}

# Lanes of the channel above the bias, metal5 heights
set lane_vdda 129.0
set lane_vb2 132.6
set lane_fc 136.2
set lane_vlocm 139.8
set lane_vb1 143.4
set lane_vbp 147.0

# LO routes, mirrored about the core axis
set lo_offset 62.0

# Read the blocks as they were written, so the kit cells are not redrawn
gds readonly true
gds noduplicates true
gds read build/layout/mix_core.gds
gds read build/layout/mix_bias.gds
gds read build/logic/mix_logic.gds

load moomix_macro -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# Metal5 over a via4 contact, on a metal4 pad
proc via4 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Metal4 and metal5 over an array of via4 cuts
proc via4_area {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Stack from a block net on metal level up to metal5 over a region of cut centres
# Magic fills each contact area with as many cuts as fit, so a region carries a
# DC current in an array and a point takes one cut a level. The pads below metal4
# stay small, because the blocks leave only narrow room there.
proc drop_area {level x1 y1 x2 y2} {
    set cuts {via1 via2 via3}
    for {set k $level} {$k < 4} {incr k} {
        set metal [lindex {m1 m2 m3} [expr {$k - 1}]]
        rect $metal [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
        via [lindex $cuts [expr {$k - 1}]] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    rect m4 [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]
    rect m5 [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    rect via4 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}

proc drop {level x y} {
    drop_area $level $x $y $x $y
}

# Centre-line wires
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc path5 {width points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        wire m5 $width $x1 $y1 $x2 $y2
    }
}

# Cross under a vertical metal5 route on a metal4 bridge
proc bridge {y x_west x_east} {
    via4 $x_west $y
    via4 $x_east $y
    wire m4 1.6 $x_west $y $x_east $y
}

# Place the blocks
proc put {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}
put mix_core $core_x $core_y
put mix_bias $bias_x $bias_y
put mix_logic $logic_x $logic_y

# Points of the blocks, in the macro
proc core {x y} {
    global core_x core_y
    return [list [expr {$core_x + $x}] [expr {$core_y + $y}]]
}

# Draw both rings, joined at the corners
foreach net {VSS VDDA} ring [list $vss_ring $vdda_ring] {
    lassign $ring inner outer
    set left $inner
    set right [expr {$width - $inner}]
    set low $inner
    set high [expr {$height - $inner}]
    set band [expr {$outer - $inner}]
    rect m5 $left $low $right [expr {$low + $band}]
    rect m5 $left [expr {$high - $band}] $right $high
    rect m4 $left $low [expr {$left + $band}] $high
    rect m4 [expr {$right - $band}] $low $right $high
    foreach x [list $left [expr {$right - $band}]] {
        foreach y [list $low [expr {$high - $band}]] {
            rect via4 [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + $band - 0.3}] [expr {$y + $band - 0.3}]
        }
    }
}

# Label a macro pin on the boundary, with its direction and use for the abstract
set pin_class {RFIN input TP inout TN inout LOP input LON input IFP output IFN output
    CLK input EN input READY output VDDA inout VSS inout}
proc pin {name layer x1 y1 x2 y2} {
    global pin_class
    rect $layer $x1 $y1 $x2 $y2
    tag $name $layer $x1 $y1 $x2 $y2
    port make
    port class [dict get $pin_class $name]
    set supplies {VDDA power VSS ground}
    port use [expr {[dict exists $supplies $name] ? [dict get $supplies $name] : "signal"}]
}

# Strap VSS into the core, from its bottom bar and its west rail
foreach x {24 38 82 110 124} {
    rect m4 [expr {$x - 1.5}] 1.1 [expr {$x + 1.5}] [expr {$core_y - 1.7}]
    via4_area [expr {$x - 1.5}] 1.1 [expr {$x + 1.5}] 3.9
}
set rail [expr {$core_x - 56.38}]
foreach y {30 60 90} {
    via4 2.5 $y
    via4 $rail $y
    wire m5 1.6 2.5 $y $rail $y
}

# Strap VSS into the bias, from its bottom rail
foreach x {200 220 240} {
    rect m4 [expr {$x - 1.5}] 1.1 [expr {$x + 1.5}] [expr {$bias_y + 0.3}]
    via4_area [expr {$x - 1.5}] 1.1 [expr {$x + 1.5}] 3.9
}

# Strap VDDA into the core on both metal2 bars over the tail row
foreach y {45.04 57.04} {
    lassign [core -10.0 $y] x1 y1
    lassign [core 10.0 [expr {$y + 1.92}]] x2 y2
    drop_area 2 $x1 $y1 $x2 $y2
}
lassign [core 0 59.96] x high
wire m5 3.0 $x $high $x 7.5

# VDDA pins on the south side, under the VSS ring
foreach x {150 170} {
    via4_area [expr {$x - 3.0}] 6.1 [expr {$x + 3.0}] 8.9
    rect m4 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] 8.9
    pin VDDA m4 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] 1.0
}

# RF pins on the south side, wide and short
# Each takes a Gm device's whole drain or source current, so every level is an array.
set drop_y [expr {[lindex $vdda_ring 1] + 2.6}]
foreach net {TP RFIN TN} region {{-21.78 29.6 -20.98 33.3} {-11.5 27.0 -4.2 28.65} {20.98 29.35 21.78 33.3}} {
    lassign [core {*}[lrange $region 0 1]] x1 y1
    lassign [core {*}[lrange $region 2 3]] x2 y2
    drop_area 3 $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect m5 [expr {$x - 3.0}] [expr {$drop_y - 1.0}] [expr {$x + 3.0}] $y2
    via4_area [expr {$x - 3.0}] [expr {$drop_y - 1.0}] [expr {$x + 3.0}] [expr {$drop_y + 1.0}]
    rect m4 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] [expr {$drop_y + 1.0}]
    pin $net m4 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] 1.0
}

# IF and LO pins on the north side, each pair mirrored about the core axis
set rise_y [expr {$height - [lindex $vdda_ring 1] - 2.6}]
proc north_pin {net x y} {
    global height
    via4 $x $y
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] $height
    pin $net m4 [expr {$x - 0.8}] [expr {$height - 1.0}] [expr {$x + 0.8}] $height
}
# Each IF output rises on metal4 from the branch of its metal3 trunk, where the
# core has no metal4 above, and passes under the bias routes.
foreach net {IFP IFN} side {-1 1} {
    lassign [core [expr {$side * 9.0}] 114.1] x y
    via via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.5}] [expr {$x + 0.8}] $height
    pin $net m4 [expr {$x - 0.8}] [expr {$height - 1.0}] [expr {$x + 0.8}] $height
}
foreach net {LOP LON} side {-1 1} {
    lassign [core [expr {$side * 47.08}] 92.4] x y
    set lane [expr {$core_x + $side * $lo_offset}]
    drop 4 $x $y
    path5 1.6 [list $x $y $lane $y $lane $rise_y]
    north_pin $net $lane $rise_y
}

# Carry the bias ports up their spines to the channel
# Each spine is extended straight up from its own end, beside its neighbours at
# the 1 um spine pitch, to the height where its route leaves.
proc lane {spine_x spine_top y} {
    global bias_x bias_y
    set x [expr {$bias_x + $spine_x}]
    wire m4 0.6 $x [expr {$bias_y + $spine_top - 0.3}] $x $y
    return $x
}

# Bias VDDA east to the ring
set x [lane 50.52 99.5 $lane_vdda]
via4 $x $lane_vdda
set ring_x [expr {$width - 7.5}]
wire m5 1.6 $x $lane_vdda $ring_x $lane_vdda
via4 $ring_x $lane_vdda

# Bias outputs west over the core, crossing the east LO route on metal4
set bridge_west [expr {$core_x + 58.2}]
set bridge_east [expr {$core_x + $lo_offset + 3.4}]
set gap_fc [expr {$bridge_east}]
set gap_vb2 [expr {$gap_fc + 3.2}]

set x [lane 64.52 80.53 $lane_vb2]
via4 $x $lane_vb2
lassign [core 31.11 10.0] core_vb2_x core_vb2_y
drop 2 $core_vb2_x $core_vb2_y
path5 1.6 [list $x $lane_vb2 $gap_vb2 $lane_vb2 $gap_vb2 $core_vb2_y $core_vb2_x $core_vb2_y]

# VLOCM's spine ends below the logic block, so its route steps west on metal4 above
# the bias's SU spine and rises beside VB2. A metal5 step read 35.4 fF of route on
# VLOCM, over its 35 fF load in moomix_routes.
set jog_y [expr {$bias_y + 113.2}]
set jog_x [expr {$bias_x + 66.0}]
set x [lane 70.52 99.5 $jog_y]
wire m4 0.6 $x $jog_y $jog_x $jog_y
wire m4 0.6 $jog_x $jog_y $jog_x $lane_vlocm

foreach x [list $jog_x [lane 62.52 81.5 $lane_vb1] [lane 60.52 64.3 $lane_vbp]] \
        y [list $lane_vlocm $lane_vb1 $lane_vbp] \
        level {2 4 3} point {{0.0 102.1} {-14.2 33.2} {-19.88 47.0}} {
    via4 $x $y
    lassign [core {*}$point] core_point_x core_point_y
    drop $level $core_point_x $core_point_y
    wire m5 1.6 $x $y $bridge_east $y
    bridge $y $bridge_west $bridge_east
    path5 1.6 [list $bridge_west $y $core_point_x $y $core_point_x $core_point_y]
}

# FC from the logic to the bias and the core, EN from its pin to the bias and the logic
set track_en 128.8
set track_fc 129.6
set track_ready 130.4
proc logic_pin {x} {
    global logic_x
    return [expr {$logic_x + $x}]
}
proc pin_down {x track} {
    global logic_y
    wire m2 0.3 $x [expr {$logic_y + 0.5}] $x $track
    via via2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
}
proc lane_tap {x track} {
    via via3 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
}

set x [lane 55.52 49.15 [expr {$lane_fc + 0.8}]]
lane_tap $x $track_fc
via4 $x $lane_fc
set logic_fc [logic_pin 9.89]
pin_down $logic_fc $track_fc
wire m3 0.4 $x $track_fc $logic_fc $track_fc
# The core's FC is a metal1 line beside the coupling capacitor, so its stack steps
# 1 um away on metal2 to keep the metal3 pad clear of the capacitor's bottom plate.
lassign [core 22.28 45.0] core_fc_x core_fc_y
via via1 [expr {$core_fc_x - 0.2}] [expr {$core_fc_y - 0.2}] [expr {$core_fc_x + 0.2}] [expr {$core_fc_y + 0.2}]
set core_fc_x [expr {$core_fc_x - 1.0}]
wire m2 0.52 $core_fc_x $core_fc_y [expr {$core_fc_x + 1.0}] $core_fc_y
drop 2 $core_fc_x $core_fc_y
path5 1.6 [list $x $lane_fc $gap_fc $lane_fc $gap_fc $core_fc_y $core_fc_x $core_fc_y]

set x [lane 54.52 78.1 [expr {$track_en + 0.3}]]
lane_tap $x $track_en
pin_down [logic_pin 14.95] $track_en
wire m3 0.4 $x $track_en $width $track_en
pin EN m3 [expr {$width - 1.0}] [expr {$track_en - 0.2}] $width [expr {$track_en + 0.2}]

# CLK and READY between the logic and their pins
set x [logic_pin 20.01]
pin_down $x $track_fc
wire m3 0.4 $x $track_fc $width $track_fc
pin CLK m3 [expr {$width - 1.0}] [expr {$track_fc - 0.2}] $width [expr {$track_fc + 0.2}]
set x [logic_pin 25.07]
pin_down $x $track_ready
wire m3 0.4 $x $track_ready $width $track_ready
pin READY m3 [expr {$width - 1.0}] [expr {$track_ready - 0.2}] $width [expr {$track_ready + 0.2}]

# Strap the logic's metal5 rails to the rings
set strap_end [expr {$logic_x + 32.2}]
foreach y {29.92 16.32} net {VDDA VSS} {
    set y [expr {$logic_y + $y}]
    set ring_x [expr {$width - ($net eq "VDDA" ? 7.5 : 2.5)}]
    wire m5 1.6 $strap_end $y $ring_x $y
    via4 $ring_x $y
}

# VSS pin on the outer ring
pin VSS m5 [expr {$width / 2.0 - 10.0}] [lindex $vss_ring 0] [expr {$width / 2.0 + 10.0}] [lindex $vss_ring 1]

# Write the macro and its abstract
select top cell
gds write build/layout/moomix_macro.gds
lef write build/layout/moomix_macro.lef -hide
puts "layout: wrote build/layout/moomix_macro.gds and build/layout/moomix_macro.lef"
quit -noprompt

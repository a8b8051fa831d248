# Layout paint helpers

# Coordinates in um, snapped to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a rectangle mirrored to one side, side -1 for left and 1 for right
proc side_rect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

proc via {cut x1 y1 x2 y2} {
    set metals [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
    foreach metal $metals {
        rect $metal [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] \
            [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# Stack vias from one metal up to another over one region
proc stack {from to x1 y1 x2 y2} {
    set cuts {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc tag {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

# Place a kit generator cell with its origin at x y
set generated [dict create]
proc place {type parameters x y {transform ""}} {
    global generated
    set key "$type $parameters"
    if {![dict exists $generated $key]} {
        box values 0 0 0 0
        set instance [magic::gencell_create $type sky130 $parameters]
        dict set generated $key [instance list celldef $instance]
        select cell $instance
        delete
    }
    set command [list getcell [dict get $generated $key] child 0 0 parent ${x}um ${y}um]
    if {$transform ne ""} {lappend command $transform}
    return [eval $command]
}

# Finger pitch of the kit's MOS generator
# Below l = 0.26 the generator puts one poly contact on each finger, odd fingers
# on top and even ones below, so every gate row here needs two straps.
proc pitch {length} {
    set half [expr {ceil((max($length, 0.185) / 2.0 + 0.29) / 0.005 - 1e-6) * 0.005}]
    return [expr {2 * $half - 0.29}]
}

proc column_x {nf length j} {
    return [expr {($j - $nf / 2.0) * [pitch $length]}]
}

proc finger_x {nf length i} {
    return [expr {($i - ($nf - 1) / 2.0) * [pitch $length]}]
}

# Gate pad rows of the generator, measured from the device centre
proc pad_span {kind width side} {
    set gap [expr {$kind eq "pfet" ? 0.205 : 0.16}]
    set near [expr {$width / 2.0 + $gap}]
    set far [expr {$near + 0.23}]
    if {$side > 0} {return [list $near $far]}
    return [list [expr {-$far}] [expr {-$near}]]
}

# Join one source/drain column to a horizontal metal2 bar
proc column_via {x bar_low bar_high} {
    rect m1 [expr {$x - 0.13}] [expr {$bar_low + 0.03}] [expr {$x + 0.13}] [expr {$bar_high - 0.03}]
    rect m2 [expr {$x - 0.13}] $bar_low [expr {$x + 0.13}] $bar_high
    rect via1 [expr {$x - 0.13}] [expr {$bar_low + 0.06}] [expr {$x + 0.13}] [expr {$bar_high - 0.06}]
}

# Strap a row of gate pads in metal1 and metal2 and run the metal2 out to x_exit
proc gate_strap {x_first x_last pad_low pad_high outward x_exit} {
    if {$outward > 0} {
        set low $pad_low; set high [expr {$pad_high + 0.2}]
    } else {
        set low [expr {$pad_low - 0.2}]; set high $pad_high
    }
    rect m1 [expr {$x_first - 0.145}] $low [expr {$x_last + 0.145}] $high
    rect m2 [expr {min($x_first - 0.145, $x_exit)}] $low [expr {max($x_last + 0.145, $x_exit)}] $high
    rect via1 [expr {$x_first - 0.1}] [expr {$low + 0.085}] [expr {$x_last + 0.1}] [expr {$high - 0.085}]
}

# Tie a dummy finger's gate pad to its two end columns
proc dummy_tie {column_a column_b pad_x column_end pad_outer} {
    set step [expr {$pad_outer < $column_end ? 0.3 : -0.3}]
    rect m1 [expr {min($column_a, $column_b) - 0.115}] [expr {$column_end + $step}] \
        [expr {max($column_a, $column_b) + 0.115}] $column_end
    rect m1 [expr {$pad_x - 0.145}] [expr {$column_end + $step}] [expr {$pad_x + 0.145}] $pad_outer
}

# Save the generated cells in a folder of the block's own, then the block and its GDS
# Magic renames a cell saved under a path, so each view is saved from its folder.
proc write_views {cell} {
    global generated
    set root [pwd]
    file mkdir build/layout/$cell
    cd build/layout/$cell
    foreach child [dict values $generated] {
        load $child
        save $child
    }
    cd ..
    load $cell
    save $cell
    gds write $cell.gds
    cd $root
    puts "layout: wrote build/layout/$cell.mag and build/layout/$cell.gds"
    quit -noprompt
}

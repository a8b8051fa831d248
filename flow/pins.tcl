# mix_logic pins

# Place the signal pins on the south edge
# The centres sit on met2 tracks (0.23 um plus 0.46 um steps), 11 tracks apart
# about the middle of the die.
set pin_size {0.28 1.0}
set step 5.06
set x 9.89
foreach pin {fc en clk ready} {
    place_pin -pin_name $pin -layer met2 -location [list $x 0.5] -pin_size $pin_size
    set x [expr {$x + $step}]
}

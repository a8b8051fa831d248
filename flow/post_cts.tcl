# Repair after the clock tree

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper

# Add the CLK pin's antenna diode beside the clock AND
set block [ord::get_db_block]
set master [[ord::get_db] findMaster sky130_fd_sc_hd__diode_2]
set diode [odb::dbInst_create $block $master xdiode_clk]
[$diode findITerm DIODE] connect [$block findNet clk]
foreach {pin net} {VPWR VDD VPB VDD VGND VSS VNB VSS} {
    [$diode findITerm $pin] connect [$block findNet $net]
}
set anchor [[$block findInst xclock_enable] getLocation]
$diode setLocation [lindex $anchor 0] [lindex $anchor 1]
$diode setPlacementStatus PLACED
$diode setDoNotTouch true
detailed_placement

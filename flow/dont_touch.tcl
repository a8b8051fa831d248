# Boundary cells of mix_logic

set boundary_cells {xdiode_en xbuf_en xgate_enable xclock_enable xgate xbuf_fc xbuf_ready}

# Connect the supply pins
# global_connect skips an instance marked dont_touch, so the boundary cells
# take their supply pins here, with the platform's own patterns, before the mark.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# Keep the moomix_system cells as drawn
# Every resizing, buffering and removal step skips an instance marked here, so
# the layout holds exactly the cells that the benches simulate.
set_dont_touch [get_cells $boundary_cells]

# mix_logic layout against its netlist

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set setup $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Read the extraction, then the netlist on top of the kit's cells
set layout [readnet spice mix_logic_extracted.spice]
set source [readnet spice $kit]
readnet spice ../mix_logic.spice $source

lvs "$layout mix_logic_flat" "$source mix_logic" $setup mix_logic_lvs.report

# mix_logic extraction for LVS

# Read the flow's layout
gds read ../mix_logic.gds
load mix_logic

# Extract it flat
flatten mix_logic_flat
load mix_logic_flat
extract all
ext2spice lvs
ext2spice -o mix_logic_extracted.spice mix_logic_flat
quit -noprompt

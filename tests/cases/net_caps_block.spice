* the same nets inside the block
.subckt block A B VSS
C1 A VSS 4f
C2 B VSS 1f
.ends block

* route loads of a small top
.subckt other A VSS
C1 A VSS 100f
.ends other
.subckt routes A B VSS
C1 A VSS 9f
C2 VSS B 4f
.ends routes

* two nets of a small macro
.subckt top A B VSS
C1 A VSS 10f
C2 A B 2e-15
Cw3 B VSS 0.004p
+
.ends top

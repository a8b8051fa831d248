* extracted core with split fingers, for the merge tests
.subckt pair A B G D VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=5 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=7 pd=14 as=11 ps=0.02k w=5 l=0.15
X3 A D B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X4 D D D VDD sky130_fd_pr__pfet_01v8 ad=9 pd=30 as=9 ps=30 w=5 l=0.15
X5 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A VSS 1.5f
X6 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4
+ w=5 l=0.3
.ends pair

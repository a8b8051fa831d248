* moomix core
.subckt mix_core RFIN TP TN SP SN GP GN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC VDDA VSS

* common-gate device, 1/(gm+gmb) of 50 ohm at 1.4 mA
XM1 TP VB1 RFIN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=25.8 ps=28.38

* common-source device, same gm for equal and opposite RF current
XM2 TN G2 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=25.8 ps=28.38

* CS gate coupling and bias
XCB G2 RFIN sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XRB2 VB2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=22
XSB2 VB2 FC G2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CG gate bypass
XCB1 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* RF coupling into the quad, two units each for the 30 um generator limit, as 32 x 32 within 0.5%
XCCP1 SP TP sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58
XCCP2 SP TP sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58
XCCN1 SN TN sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58
XCCN2 SN TN sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58

* quad tails, long channel for output resistance
XMTP SP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=48 ad=69.6 as=71.05 pd=83.52 ps=85.26
XMTN SN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=48 ad=69.6 as=71.05 pd=83.52 ps=85.26

* switching quad, separate instances for matching
XM3 IFP GP SP VDDA sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.125 pd=30.96 ps=32.25
XM4 IFN GN SP VDDA sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.125 pd=30.96 ps=32.25
XM5 IFN GP SN VDDA sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.125 pd=30.96 ps=32.25
XM6 IFP GN SN VDDA sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.125 pd=30.96 ps=32.25

* LO coupling and gate bias
XCLP GP LOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCLN GN LON sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRLP VLOCM GP VSS sky130_fd_pr__res_high_po w=0.35 l=11
XRLN VLOCM GN VSS sky130_fd_pr__res_high_po w=0.35 l=11
XSLP VLOCM FC GP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSLN VLOCM FC GN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IF loads, 5.73 um wide so the body sets the value
XRLA IFP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.3
XRLB IFN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.3

* IF filter, two units each for the 30 um generator limit, as 38 x 38 within 0.5%
XCFP1 IFP VSS sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCFP2 IFP VSS sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCFN1 IFN VSS sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
XCFN2 IFN VSS sky130_fd_pr__cap_mim_m3_1 w=26.82 l=26.82
.ends mix_core

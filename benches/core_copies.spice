* moomix core device copies
* Copies of M1, M2, the tails and the switches at the sizes of mix_core, biased
* from the core's labelled nets through unity-gain sources, so they draw nothing
* from the core. A bench reads current and saturation voltage from them, because
* the extracted core renumbers its devices and splits them into fingers.
* M2's gate G2 is internal, and sits at VB2 in DC through RB2.

* node followers
ECVDD c_vdda 0 VDDA 0 1
ECRF c_rfin 0 RFIN 0 1
ECTP c_tp 0 TP 0 1
ECTN c_tn 0 TN 0 1
ECB1 c_vb1 0 VB1 0 1
ECB2 c_vb2 0 VB2 0 1
ECBP c_vbp 0 VBP 0 1
ECSP c_sp 0 SP 0 1
ECSN c_sn 0 SN 0 1
ECGP c_gp 0 GP 0 1
ECGN c_gn 0 GN 0 1
ECIP c_ifp 0 IFP 0 1
ECIN c_ifn 0 IFN 0 1

* Gm stage
XCM1 c_tp c_vb1 c_rfin 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=25.8 ps=28.38
XCM2 c_tn c_vb2 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=25.8 ps=28.38

* tails
XCMTP c_sp c_vbp c_vdda c_vdda sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=48 ad=69.6 as=71.05 pd=83.52 ps=85.26
XCMTN c_sn c_vbp c_vdda c_vdda sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=48 ad=69.6 as=71.05 pd=83.52 ps=85.26

* switches
XCM3 c_ifp c_gp c_sp c_vdda sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.125 pd=30.96 ps=32.25
XCM4 c_ifn c_gn c_sp c_vdda sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.125 pd=30.96 ps=32.25
XCM5 c_ifn c_gp c_sn c_vdda sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.125 pd=30.96 ps=32.25
XCM6 c_ifp c_gn c_sn c_vdda sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.125 pd=30.96 ps=32.25

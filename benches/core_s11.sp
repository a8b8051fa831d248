mix_core input match alone, quad frozen, bias from bench-side replicas
.param freeze=0

* coil with its loss at 2.44 GHz, Q = 10
.subckt core_coil A B inductance=10n
.param resistance={2*3.14159265*2.44e9*inductance/10}
L1 A N1 {inductance}
R1 N1 B {resistance}
.ends core_coil

* supply and control, fast-charge switches open
VDD VDDA 0 {vdd}
VFC FC 0 0

* RF source behind 50 ohm, LO pins quiet behind 50 ohm
VRF RFS 0 dc 0 ac 1
RSRC RFS RFIN 50
RLOP LOP 0 50
RLON LON 0 50

XDUT RFIN TP TN SP SN GP GN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC VDDA 0 mix_core

* input coil and drain tanks
XLIN RFIN 0 core_coil inductance=10n
XLP VDDA TP core_coil inductance=10n
XLN VDDA TN core_coil inductance=10n

* next stage
CLP IFP 0 0.4p
CLN IFN 0 0.4p

* Gm gate bias, one 5 um finger of M1 or M2 as a diode at the currents of mix_bias
IB1 VDDA VB1 57u
XNV1 VB1 VB1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
IB2 VDDA VB2 46u
XNV2 VB2 VB2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail gate bias, 10 um of the tails as a diode
IBP VBP 0 30u
XPBP VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* quad common mode from a tail copy and a diode-connected switch copy, as in mix_bias
XPTR ST VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRH ST SR 0 sky130_fd_pr__res_high_po w=0.35 l=7
XSWR VLOCM VLOCM SR VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
ILO VLOCM 0 15u

* quad freeze, DC currents into the gate nets
IGP 0 GP {freeze}
IGN GN 0 {freeze}

.control
set wr_singlescale
set wr_vecnames

* freeze each state and check that the gates are pulled apart
foreach state 40u -40u
  alterparam freeze=$state
  reset
  op
  let split = abs(v(gp) - v(gn))
  echo "gate split $state $&split V"
  if split < 0.6
    echo "ERROR: quad not frozen, gates only $&split V apart"
    quit 1
  end
  ac lin 85 2.4e9 2.4835e9
  wrdata core_s11_{$state}.dat v(rfin)
end
.endc
.end

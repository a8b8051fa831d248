* moomix analog top

* coil with its loss at 2.44 GHz, Q = 10
.subckt moomix_coil A B inductance=10n
.param resistance={2*3.14159265*2.44e9*inductance/10}
L1 A N1 {inductance}
R1 N1 B {resistance}
.ends moomix_coil

* core wire loads, estimated until the core is extracted
* Bottom plates of the MIM caps sit on TP, TN, RFIN and the LO pins, so those nets carry
* the M3 plate to substrate (about 0.04 fF/um2) on top of their routing.
.subckt mix_core_wires RFIN TP TN SP SN GP GN LOP LON IFP IFN VB1 VB2 VBP VLOCM VSS
C1 RFIN VSS 45f
C2 TP VSS 65f
C3 TN VSS 65f
C4 SP VSS 25f
C5 SN VSS 25f
C6 GP VSS 15f
C7 GN VSS 15f
C8 LOP VSS 30f
C9 LON VSS 30f
C10 IFP VSS 20f
C11 IFN VSS 20f
C12 VB1 VSS 10f
C13 VB2 VSS 10f
C14 VBP VSS 10f
C15 VLOCM VSS 10f
.ends mix_core_wires

* routes from the core to the coils, the bias and the pins
.subckt moomix_routes RFIN TP TN LOP LON IFP IFN VSS
C1 RFIN VSS 60f
C2 TP VSS 30f
C3 TN VSS 30f
C4 LOP VSS 20f
C5 LON VSS 20f
C6 IFP VSS 15f
C7 IFN VSS 15f
.ends moomix_routes

.subckt moomix RFIN LOP LON IFP IFN EN FC VDDA VSS TP TN SP SN GP GN VB1 VB2 VBP VLOCM

* input coil, resonates the RF pin and returns M1 to ground
XLIN RFIN VSS moomix_coil inductance=10n

* drain tanks
XLP VDDA TP moomix_coil inductance=10n
XLN VDDA TN moomix_coil inductance=10n

XCORE RFIN TP TN SP SN GP GN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC VDDA VSS mix_core
XBIAS EN FC VB1 VB2 VBP VLOCM VDDA VSS mix_bias

XWIRES RFIN TP TN SP SN GP GN LOP LON IFP IFN VB1 VB2 VBP VLOCM VSS mix_core_wires
XROUTES RFIN TP TN LOP LON IFP IFN VSS moomix_routes
.ends moomix

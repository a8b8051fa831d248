* moomix analog top

* coil with its loss at 2.44 GHz, Q = 10
.subckt moomix_coil A B inductance=10n
.param resistance={2*3.14159265*2.44e9*inductance/10}
L1 A N1 {inductance}
R1 N1 B {resistance}
.ends moomix_coil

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

XROUTES RFIN TP TN LOP LON IFP IFN VSS moomix_routes
.ends moomix

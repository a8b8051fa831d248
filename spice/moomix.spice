* moomix analog top

* coil with its loss at 2.44 GHz, Q = 10
.subckt moomix_coil A B inductance=10n
.param resistance={2*3.14159265*2.44e9*inductance/10}
L1 A N1 {inductance}
R1 N1 B {resistance}
.ends moomix_coil

* routes from the core to the coils, the bias and the pins
* Each load holds at least the route that the macro draws (doc/runs/route_loads.md).
* IFN carries more than IFP, because the bias routes cross its filter capacitor.
.subckt moomix_routes RFIN TP TN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC EN VSS
C1 RFIN VSS 60f
C2 TP VSS 30f
C3 TN VSS 30f
C4 LOP VSS 20f
C5 LON VSS 20f
C6 IFP VSS 15f
C7 IFN VSS 30f
C8 VB1 VSS 60f
C9 VB2 VSS 40f
C10 VBP VSS 55f
C11 VLOCM VSS 35f
C12 FC VSS 55f
C13 EN VSS 25f
.ends moomix_routes

.subckt moomix RFIN LOP LON IFP IFN EN FC VDDA VSS TP TN SP SN GP GN VB1 VB2 VBP VLOCM

* input coil, resonates the RF pin and returns M1 to ground
XLIN RFIN VSS moomix_coil inductance=10n

* drain tanks
XLP VDDA TP moomix_coil inductance=10n
XLN VDDA TN moomix_coil inductance=10n

XCORE RFIN TP TN SP SN GP GN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC VDDA VSS mix_core
* IBL, the LNA's bias current, is left open and carries nothing
XBIAS EN FC VB1 VB2 VBP VLOCM IBL VDDA VSS mix_bias

XROUTES RFIN TP TN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC EN VSS moomix_routes
.ends moomix

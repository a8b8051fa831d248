* moorx receiver top

* transformer, both coils with their loss at 2.44 GHz, Q = 10
.subckt moorx_transformer P1 P2 S1 S2 primary=25n secondary=10n coupling=0.7
LP P1 NP {primary}
RP NP P2 {2*3.14159265*2.44e9*primary/10}
LS S1 NS {secondary}
RS NS S2 {2*3.14159265*2.44e9*secondary/10}
KPS LP LS {coupling}
.ends moorx_transformer

* routes of the LNA, estimated
.subckt moorx_routes LNAIN LG GL SL LOUT IBL VSS
C1 LNAIN VSS 60f
C2 LG VSS 20f
C3 GL VSS 30f
C4 SL VSS 30f
C5 LOUT VSS 40f
C6 IBL VSS 60f
.ends moorx_routes

* VSSL is the LNA's own ground, which the chip joins to VSS off the die.
.subckt moorx LNAIN LOP LON IFP IFN EN FC VDDA VSS VSSL RFIN LOUT GL SL IBL TP TN SP SN GP GN VB1 VB2 VBP VLOCM

* LNA input coils
XLG LG GL moomix_coil inductance=9.4n
XLS SL VSSL moomix_coil inductance=0.98n

* The secondary takes the place of the mixer's input coil. RFIN's own
* capacitance tunes it, and it returns M1's current to VSS.
XT VDDA LOUT RFIN VSS moorx_transformer primary=25n secondary=10n coupling=0.7

* drain tanks of the Gm stage
XLP VDDA TP moomix_coil inductance=10n
XLN VDDA TN moomix_coil inductance=10n

XLNA LNAIN LG GL SL LOUT IBL EN FC VDDA VSSL lna
XCORE RFIN TP TN SP SN GP GN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC VDDA VSS mix_core
XBIAS EN FC VB1 VB2 VBP VLOCM IBL VDDA VSS mix_bias

XROUTES RFIN TP TN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC EN VSS moomix_routes
XLNAROUTES LNAIN LG GL SL LOUT IBL VSS moorx_routes
.ends moorx

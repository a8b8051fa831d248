* moorx bench rig

* supply and control
VDD VDDA 0 {vdd}
VEN EN 0 {vdd}
VFC FC 0 0

* LNA ground, joined to the bench ground through a meter
VSSL VSSL 0 0

* RF source, two tones behind 50 ohm, amplitudes from available power
.param rf_amp1={2*sqrt(0.1*10**(prf1/10))} rf_amp2={2*sqrt(0.1*10**(prf2/10))}
VRF1 RFS1 0 dc 0 ac 1 sin(0 {rf_amp1} {frf1})
VRF2 RFS2 RFS1 dc 0 sin(0 {rf_amp2} {frf2})
RSRC RFS2 LNAIN 50

* LO, differential square wave with 30 ps edges behind 50 ohm per side
.param lo_period={1/flo} lo_edge=30p
VLOP LOPS 0 pulse({-lo_amp} {lo_amp} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
VLON LONS 0 pulse({lo_amp} {-lo_amp} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
RLOP LOPS LOP 50
RLON LONS LON 50

XDUT LNAIN LOP LON IFP IFN EN FC VDDA 0 VSSL RFIN LOUT GL SL IBL TP TN SP SN GP GN VB1 VB2 VBP VLOCM moorx

* next stage
CLP IFP 0 0.4p
CLN IFN 0 0.4p

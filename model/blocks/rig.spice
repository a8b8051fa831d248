* model block rig

* Defaults, each block sets its own after including this file
.param f_rf=2.44e9 rf_amp=0 rf_ac=0 flo=2.43e9 lo_amp=0.4
.param en_level=1 en_rise=1n en_fall=1 fc_level=0 fc_fall=1n fc_rise=1
.param freeze=0 cprobe=1e-18 if_ac=0 inj_ac=0 inj_amp=0

* supply and control, EN and FC each a level that may step and step back
VDD VDDA 0 {vdd}
VEN ENS 0 pwl(0 {en_level*vdd} {en_rise} {en_level*vdd} {en_rise+200p} {vdd} {en_fall} {vdd} {en_fall+200p} 0)
REN ENS EN 50
VFC FCS 0 pwl(0 {fc_level*vdd} {fc_fall} {fc_level*vdd} {fc_fall+200p} 0 {fc_rise} 0 {fc_rise+200p} {vdd})
RFC FCS FC 50

* RF source behind 50 ohm
VRF RFS 0 dc 0 ac {rf_ac} sin(0 {rf_amp} {f_rf})
RSRC RFS RFIN 50

* LO, differential square wave with 30 ps edges behind 50 ohm per side
.param lo_period={1/flo} lo_edge=30p
VLOP LOPS 0 pulse({-lo_amp} {lo_amp} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
VLON LONS 0 pulse({lo_amp} {-lo_amp} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
RLOP LOPS LOP 50
RLON LONS LON 50

XDUT RFIN LOP LON IFP IFN EN FC VDDA 0 TP TN SP SN GP GN VB1 VB2 VBP VLOCM moomix

* quad freeze, DC currents into the gate test ports
IGP 0 GP {freeze}
IGN GN 0 {freeze}

* next stage
CLP IFP 0 0.4p
CLN IFN 0 0.4p

* IF probes, a short at RF when cprobe is large and nothing when it is tiny
CPP IFP PP {cprobe}
VPP PP 0 0
CPN IFN PN {cprobe}
VPN PN 0 0

* differential test currents into the IF port and into the quad's sources
IIP 0 IFP dc 0 ac {if_ac}
IIN 0 IFN dc 0 ac {if_ac} 180
IJP 0 SP dc 0 ac {inj_ac} sin(0 {inj_amp} {f_rf})
IJN 0 SN dc 0 ac {inj_ac} 180 sin(0 {-inj_amp} {f_rf})

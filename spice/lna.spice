* moorx LNA
.subckt lna LNAIN LG GL SL LOUT IBL EN FC VDDA VSS

* input DC block
* It sits in series with Lg and the gate, so it is part of the series resonance,
* and it hangs on the gate node, so it sets the gate filter's time constant too.
* 1.6 pF is 2.4 times M1L's gate capacitance as the input sees it at 2.44 GHz
* (0.66 pF from an .ac run), though the model's own cgg reads only 0.29 pF.
XCB LNAIN LG sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* input device, 2 um fingers at about 4 uA/um
* 1.7 mA gives 28 mS. The width sets the gate step-up to about 2 over LNAIN, which
* keeps the LNA's own IIP3 near +1 dBm and its gain into RFIN near 14.5 dB.
XM1L DL GL SL VSS sky130_fd_pr__nfet_01v8 w=432 l=0.15 nf=216 ad=62.64 as=63.22 pd=62.64 ps=67.22

* cascode, gate on the supply
* Half of M1L's width keeps the drain capacitance that the primary must tune small.
XM2L LOUT VDDA DL VSS sky130_fd_pr__nfet_01v8 w=216 l=0.15 nf=72 ad=31.32 as=32.19 pd=20.88 ps=27.46

* primary tuning, trims the tank that M2L's drain already loads
XCP LOUT VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* gate bias
* The replica is four of M1L's fingers, so IBL of about 34 uA sets 1.7 mA in M1L.
XMR IBL IBL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
* 21 kohm into the blocking capacitor and the gate, about 45 ns at tt
* The fast-charge switch conducts while the gate is low but is almost off at the
* gate's final 0.7 V, so the filter is kept short enough to settle without it.
XRG IBL GL VSS sky130_fd_pr__res_high_po w=0.35 l=20
XSG IBL FC GL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable inverter, minimum size
XIP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down clamps on the gate and the replica
XKG GL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKR IBL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna

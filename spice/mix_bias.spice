* moomix bias
.subckt mix_bias EN FC VB1 VB2 VBP VLOCM IBL VDDA VSS

* enable inverter, minimum size
XIP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* constant-gm loop, K = 4, about 11 uA a branch
* MA and MB are drawn at L = 0.5 so that their drain voltages, which differ by about
* 0.4 V, do not skew the current ratio
XMA VGN VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB VGP VGN NR1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=5.16 ps=7.74
* R1 sets gm of M1 and M2 (about 18 mS at tt)
XR1 NR1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.5
* wide mirror at about 1.2 uA/um, so MB keeps 0.17 V of drain headroom at slow_cold
XPA VGN VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB VGP VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* SU4 holds SU high while the loop is off, with EN low or high, so the loop also
* starts when EN is already high as VDDA ramps. The running loop pulls SU low
* through SU3, which outweighs the long SU4, and the kick through SU1 and SU2 then
* stops. Nothing flows in power-down, where SU2 is off.
XSU1 VGP SU SUS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU2 SUS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak and long, so the kick lasts until the loop carries current
XSU3 SU VGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSU4 SU VGN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* precharge in power-down, so a short EN pulse low restarts the loop at once
XSU5 SU EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 50 fF holds SU against the junction leakage of SU3 and SU4
XCSU SU VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Gm replicas
* One 5 um finger of M1 or M2 at L = 0.15. The replica currents are 5 and 4 times the
* loop current (about 57 and 46 uA) rather than 1/20 of 1.4 mA, because M1 and M2 run
* at 1.5 V drain and gain current from DIBL, and the VB1 branch is larger to make up
* for the DC drop across Lin at the source of M1.
XPV1 VB1R VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=18.7 ps=18.7
XNV1 VB1R VB1R VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPV2 VB2R VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74
XNV2 VB2R VB2R VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LNA bias current
* Three of PB's fingers, so IBL carries about three loop branches (34 uA at tt) into
* the LNA's M1L. KGP turns PL off with the loop in power-down. Where IBL is left open,
* PL's drain rises to VDDA and PL carries nothing.
XPL IBL VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=17.16 ps=17.16

* Gm gate filters
* 25 kohm into 0.5 pF here and 1.8 pF in the core gives about 60 ns. The fast-charge
* switches barely conduct at slow_cold, where VB1 is 0.81 V under a 1.42 V gate, so the
* filters are kept short enough to settle without them.
XRF1 VB1R VB1 VSS sky130_fd_pr__res_high_po w=0.35 l=24
XSF1 VB1R FC VB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF1 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 21 kohm into 1 pF, then 20 kohm and 1.2 pF in the core, about 70 ns
XRF2 VB2R VB2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XSF2 VB2R FC VB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail current, Vgs/R2
* The tails take Vgs(MC1)/R2 and none of the constant-gm current, which falls to about
* 0.6 at slow_cold. Vgs tracks R2 only where process and resistors move together, so a
* tail holds 1.12 to 1.19 mA over the three corners but spans 0.78 to 1.63 mA where they
* cross. MC2 servoes PO until X sits at Vgs of MC1, and XCA through RZ sets the dominant pole at A.
XPI A VGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 A X VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 70 kohm, 10 uA
XR2 X VSS VSS sky130_fd_pr__res_high_po w=0.35 l=70
XMC2 Z A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPZ Z Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPO X Z VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
* RZ puts a zero near the loop's crossover, because the drawn X net carries about
* 35 fF of wiring, which brings the pole at X down to about 60 MHz
XRZ A AZ VSS sky130_fd_pr__res_high_po w=0.69 l=4.2
XCA AZ VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail replica
* 10 um of the tail's 480 um at its L. It carries about 30 uA instead of 1.1 mA / 48,
* because the diode sits at 1.05 V of Vsd and the tails at 0.3 V.
XMC3 VBPR A VSS VSS sky130_fd_pr__nfet_01v8 w=11.1 l=0.5 nf=2 ad=1.610 as=3.219 pd=6.13 ps=12.26
XPBP VBPR VBPR VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail gate filter, 35 kohm into 1 pF plus 1.4 pF of tail gates, about 85 ns
XRF3 VBPR VBP VSS sky130_fd_pr__res_high_po w=0.35 l=34
XSF3 VBPR FC VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF3 VBP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* quad common mode
* PTR copies a tail and SWR one switch at the density of half a tail current. MC4
* sinks about half of what PTR gives in saturation, so PTR sits just inside triode, and
* RH adds about 0.15 V to set 0.23 V across the tails at tt. VLOCM then moves with the
* switch threshold and the supply. At slow_cold only about 0.35 V is left between the
* supply and a switch's Vsg, and RH splits it so that the tails and MC4 each keep about
* 65 mV over their saturation voltage, and at least 25 mV at every crossing.
XPTR ST VBPR VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRH ST SR VSS sky130_fd_pr__res_high_po w=0.35 l=7
XSWR VLOCM VLOCM SR VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMC4 VLOCM A VSS VSS sky130_fd_pr__nfet_01v8 w=6.7 l=0.5 nf=2 ad=0.972 as=1.943 pd=3.93 ps=7.86
* 0.5 pF only, since a larger cap slows VLOCM through the high impedance of PTR
XCLO VLOCM VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* power-down clamps, minimum size for low leakage
* KGP and KGN clamp the loop's own mirror gates, so a running loop stops when EN falls
XKGP VGP EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKGN VGN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKA A ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKZ Z EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBR VBPR EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBP VBP EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKB1 VB1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKB2 VB2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKLO VLOCM ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mix_bias

* moorx_system bench rig

* supply behind 10 mOhm
* The source resistance keeps the supply's branch current out of the capacitor
* currents, which do not converge over the tiny steps between coincident edges.
VDD VDDS 0 {vdd}
RDD VDDS VDDA 10m

* enable, three pulses set by the deck, 200 ps edges
VEN ENS 0 pwl(0 0 {en_rise} 0 {en_rise+200p} {vdd} {en_fall} {vdd} {en_fall+200p} 0
+ {en_rise2} 0 {en_rise2+200p} {vdd} {en_fall2} {vdd} {en_fall2+200p} 0
+ {en_rise3} 0 {en_rise3+200p} {vdd} {en_fall3} {vdd} {en_fall3+200p} 0)
REN ENS EN 50

* 32 MHz clock behind 50 ohm, 100 ps edges, started at clk_start
* Start the clock only in its low half period, so no edge is cut short.
.param clk_period=31.25n clk_edge=100p
VCLK CLKR 0 pulse(0 {clk_amp} 0 {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
BCLK CLKS 0 v = time > clk_start ? v(CLKR) : 0
RCLK CLKS CLK 50

* RF source into LNAIN behind 50 ohm, started at rf_start
.param rf_amp1={2*sqrt(0.1*10**(prf1/10))} rf_start=0
VRF1 RFS1 0 dc 0 sin(0 {rf_amp1} {frf1} {rf_start})
RSRC RFS1 LNAIN 50

* LO, differential square wave with 30 ps edges behind 50 ohm per side
* It runs in up to three bursts of lo_cycles periods (0 for no end) from lo_start,
* lo_start2 and lo_start3, and rests at -lo_amp on LOP and lo_amp on LON between
* them. The defaults give one burst with no end. A deck that sets the burst
* parameters must do so after including this file, because the last .param wins.
.param lo_period={1/flo} lo_edge=30p lo_cycles=0 lo_start2=1 lo_start3=1
VLOP LOPS LOP2 pulse(0 {2*lo_amp} {lo_start} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period} {lo_cycles})
VLOP2 LOP2 LOP3 pulse(0 {2*lo_amp} {lo_start2} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period} {lo_cycles})
VLOP3 LOP3 LOP4 pulse(0 {2*lo_amp} {lo_start3} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period} {lo_cycles})
VLOP4 LOP4 0 dc {-lo_amp}
VLON LONS LON2 pulse(0 {-2*lo_amp} {lo_start} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period} {lo_cycles})
VLON2 LON2 LON3 pulse(0 {-2*lo_amp} {lo_start2} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period} {lo_cycles})
VLON3 LON3 LON4 pulse(0 {-2*lo_amp} {lo_start3} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period} {lo_cycles})
VLON4 LON4 0 dc {lo_amp}
RLOP LOPS LOP 50
RLON LONS LON 50

* LNA ground, joined to the bench ground through a meter behind 10 mOhm
* The resistance keeps the meter's branch current out of the capacitor currents,
* as at the supply.
VSSL VSSLM 0 0
RSSL VSSLM VSSL 10m

XDUT LNAIN LOP LON IFP IFN CLK EN READY VDDA 0 VSSL RFIN LOUT GL SL IBL TP TN SP SN GP GN VB1 VB2 VBP VLOCM FC moorx_system vlogic={vdd}

* next stage and logic load
CLP IFP 0 0.4p
CLN IFN 0 0.4p
CRDY READY 0 10f

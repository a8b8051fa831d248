* moomix_system bench rig

* supply
VDD VDDA 0 {vdd}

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

* RF source behind 50 ohm
.param rf_amp1={2*sqrt(0.1*10**(prf1/10))}
VRF1 RFS1 0 dc 0 sin(0 {rf_amp1} {frf1})
RSRC RFS1 RFIN 50

* LO, differential square wave with 30 ps edges behind 50 ohm per side
.param lo_period={1/flo} lo_edge=30p
VLOP LOPS 0 pulse({-lo_amp} {lo_amp} {lo_start} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
VLON LONS 0 pulse({lo_amp} {-lo_amp} {lo_start} {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
RLOP LOPS LOP 50
RLON LONS LON 50

XDUT RFIN LOP LON IFP IFN CLK EN READY VDDA 0 TP TN SP SN GP GN VB1 VB2 VBP VLOCM FC moomix_system vlogic={vdd}

* next stage and logic load
CLP IFP 0 0.4p
CLN IFN 0 0.4p
CRDY READY 0 10f

* moomix hard macro

.include mix_core.spice
.include mix_bias.spice
.include ../build/logic/mix_logic.spice

* The coils are off the macro, on RFIN, TP and TN. mix_logic is the flow's netlist
* of the sequencer and its boundary cells (make logic). The LNA's bias output IBL
* stays open inside the macro.
.subckt moomix_macro RFIN TP TN LOP LON IFP IFN CLK EN READY VDDA VSS
XCORE RFIN TP TN SP SN GP GN LOP LON IFP IFN VB1 VB2 VBP VLOCM FC VDDA VSS mix_core
XBIAS EN FC VB1 VB2 VBP VLOCM IBL VDDA VSS mix_bias
XLOGIC CLK EN FC READY VDDA VSS mix_logic
.ends moomix_macro

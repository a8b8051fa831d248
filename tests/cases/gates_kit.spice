* The two subcircuit lines of the kit's sky130_fd_sc_hd.spice, bodies left out and
* the flop's pins wrapped onto a continuation line

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B
+ VGND VNB VPB VPWR Q
.ends

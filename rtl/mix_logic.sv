// moomix logic block

module mix_logic (
    input  logic clk,
    input  logic en,
    output logic fc,
    output logic ready
);

    logic en_logic;
    logic gate_enable;
    logic clk_enabled;
    logic gclk;
    logic fc_seq;
    logic ready_seq;

    // Tie EN to an antenna diode
    // The macro brings EN and CLK to these pins on long metal3 runs that reach
    // only gates, so each pin carries a kit diode for the etch. CLK's diode is
    // placed after the clock tree (flow/post_cts.tcl), because a second load on
    // the clock root makes the tree buffer the dont_touch clock AND.
    (* keep *) sky130_fd_sc_hd__diode_2 xdiode_en (.DIODE(en));

    // Buffer the enable into the logic
    sky130_fd_sc_hd__buf_2 xbuf_en (.A(en), .X(en_logic));

    // Gate the clock
    // The gate opens with EN and closes on the buffered READY, as in moomix_system.
    sky130_fd_sc_hd__and2b_1 xgate_enable (.A_N(ready), .B(en_logic), .X(gate_enable));
    sky130_fd_sc_hd__dlclkp_1 xgate (.CLK(clk_enabled), .GATE(gate_enable), .GCLK(gclk));

    // Stop the clock ahead of the gate in power-down
    sky130_fd_sc_hd__and2_1 xclock_enable (.A(clk), .B(en_logic), .X(clk_enabled));

    // Sequencer
    mix_seq xseq (.clk(gclk), .en(en_logic), .fc(fc_seq), .ready(ready_seq));

    // Buffer the sequencer outputs
    sky130_fd_sc_hd__buf_2 xbuf_fc (.A(fc_seq), .X(fc));
    sky130_fd_sc_hd__buf_2 xbuf_ready (.A(ready_seq), .X(ready));

endmodule

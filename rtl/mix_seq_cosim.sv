// mix_seq for d_cosim

// One vector each way, because vlnggen lists ports in its own order.
module mix_seq_cosim (
    input  logic [1:0] in,
    output logic [1:0] out
);

    mix_seq sequencer (
        .clk  (in[0]),
        .en   (in[1]),
        .fc   (out[0]),
        .ready(out[1])
    );

endmodule

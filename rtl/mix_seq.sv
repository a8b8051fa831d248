// moomix wake-up sequencer

module mix_seq (
    input  logic clk,
    input  logic en,
    output logic fc,
    output logic ready
);

    localparam logic [5:0] RELEASE_COUNT = 6'd8;
    localparam logic [5:0] READY_COUNT   = 6'd32;

    logic [1:0] enable_sync;
    logic [5:0] count;
    logic       released;
    logic       ready_flag;

    // Synchronise the enable
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    // Count clocks up to the ready state
    // A count above READY_COUNT (a power-up with EN high) keeps counting and
    // wraps, so it passes the fast-charge window again before it stops.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            count <= 6'd0;
        else if (enable_sync[1] && count != READY_COUNT)
            count <= count + 6'd1;
    end

    // Register the decoded outputs
    // Every register resets to 0, so a simulator that starts at 0 and sees no
    // reset edge still begins in the reset state.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            released   <= 1'b0;
            ready_flag <= 1'b0;
        end else begin
            released   <= count >= RELEASE_COUNT;
            ready_flag <= count == READY_COUNT;
        end
    end

    // Drive the outputs
    // READY also needs the terminal count and the released flag, so flops that
    // wake in a mixed state cannot stop the gated clock before the end.
    assign fc    = !released;
    assign ready = ready_flag && released && count == READY_COUNT;

endmodule

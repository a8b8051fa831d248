// mix_seq reset testbench

`timescale 1ps / 1ps

module seq_reset;

    localparam int PERIOD_PS = 31250;

    logic clk;
    logic en;
    logic fc;
    logic ready;

    int unknown_outputs = 0;
    int samples = 0;

    mix_seq dut (
        .clk  (clk),
        .en   (en),
        .fc   (fc),
        .ready(ready)
    );

    task automatic sample(input string where);
        samples++;
        if ($isunknown(fc) || $isunknown(ready)) begin
            unknown_outputs++;
            $display("UNKNOWN %0t ps, %s: fc=%b ready=%b", $time, where, fc, ready);
        end
    endtask

    initial begin
        // Start with every input unknown
        $display("seq_reset: EN and CLK unknown, then EN low");
        #(PERIOD_PS);
        en = 1'b0;
        #1;
        sample("EN low, no clock");

        // Clock with EN low
        $display("seq_reset: clock with EN low");
        clk = 1'b0;
        repeat (4) begin
            #(PERIOD_PS / 2) clk = 1'b1;
            sample("EN low, clock high");
            #(PERIOD_PS / 2) clk = 1'b0;
            sample("EN low, clock low");
        end

        // Wake-up to READY and beyond
        $display("seq_reset: wake-up");
        #(PERIOD_PS / 4) en = 1'b1;
        #1 sample("EN rise");
        repeat (50) begin
            #(PERIOD_PS / 2) clk = 1'b1;
            #1 sample("wake-up, clock high");
            #(PERIOD_PS / 2 - 1) clk = 1'b0;
            sample("wake-up, clock low");
        end
        // Stop without a figure if the sequence never ran
        if (ready !== 1'b1 || fc !== 1'b0)
            $fatal(1, "not ready after 50 clocks: fc=%b ready=%b", fc, ready);

        // Reset again from the end state
        $display("seq_reset: EN low after READY");
        en = 1'b0;
        #1 sample("EN fall");
        if (fc !== 1'b1 || ready !== 1'b0)
            $fatal(1, "wrong reset state: fc=%b ready=%b", fc, ready);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

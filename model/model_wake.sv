// Wake-up of the model at one corner

`timescale 1ps / 1ps

module model_wake;

    localparam int PERIOD_PS = 31250;
    localparam int EN_PHASE_PS = 1000;
    localparam int FC_EDGE = 11;
    localparam int READY_EDGE = 35;
    localparam int READY_TIMEOUT_CLOCKS = 60;
    localparam real SECONDS_PER_TICK = 1e-12;
    localparam real F_RF = 2.44e9;
    localparam real F_LO = 2.43e9;
    localparam real F_IF = 10e6;
    localparam real RF_AMPLITUDE_V = 7.07e-3;
    localparam real LO_AMPLITUDE_V = 0.4;
    localparam int  WINDOW_PS = 100000;
    localparam int  SETTLED_DELAY_PS = 1500000;
    localparam int  RESTART_PS = 50000;
    localparam real GAIN_TOLERANCE_DB = 0.5;
    localparam real I_OFF_LIMIT_A = 5e-6;

    real rfin;
    real lop;
    real lon;
    logic clk = 1'b0;
    logic en;
    real ifp;
    real ifn;
    real idd;
    real if_difference;
    logic ready;
    logic fc;
    logic [1:0] state;

    int failures = 0;
    int checks = 0;
    int edges = 0;
    int fc_edge = -1;
    int ready_edge = -1;
    longint en_time = 0;
    longint fc_time = 0;
    longint ready_time = 0;

    assign if_difference = ifp - ifn;

    moomix_model model (
        .rfin (rfin),
        .lop  (lop),
        .lon  (lon),
        .clk  (clk),
        .en   (en),
        .ifp  (ifp),
        .ifn  (ifn),
        .ready(ready),
        .fc   (fc),
        .idd  (idd),
        .state(state)
    );

    tone_source source (
        .rfin(rfin),
        .lop (lop),
        .lon (lon)
    );

    tone_meter #(.MIN_SAMPLES(1000)) meter (.signal(if_difference));

    always #(PERIOD_PS / 2) clk = !clk;

    // Record gated edges and output changes
    always @(posedge model.gclk) edges++;

    always @(negedge fc) if (fc_edge < 0) begin
        fc_edge = edges;
        fc_time = $time - en_time;
    end

    always @(posedge ready) if (ready_edge < 0) begin
        ready_edge = edges;
        ready_time = $time;
    end

`include "bench_checks.svh"

    // Check the outputs against one power state
    task automatic check_state(input logic [1:0] expected, input string where);
        check_power(expected, where);
        if (expected == model.STATE_OFF) begin
            check(fc === 1'b1 && ready === 1'b0,
                  $sformatf("%s: FC %b and READY %b, expected 1 and 0", where, fc, ready));
            check(ifp == 0.0 && ifn == 0.0,
                  $sformatf("%s: IF at %g V and %g V, expected 0", where, ifp, ifn));
        end
    endtask

    initial begin
        real ready_gain_db;
        real settled_gain_db;

        // Power-down limit of the corner
        check(model.i_off_a[0] <= I_OFF_LIMIT_A,
              $sformatf("i_off is %g A, above %g A", model.i_off_a[0], I_OFF_LIMIT_A));

        // EN low over three clock edges, RF and LO running
        // EN starts unknown, because a variable declared low shows no falling edge
        $display("model_wake: EN low, RF and LO running");
        #1 en = 1'b0;
        source.start(F_RF, RF_AMPLITUDE_V, 0.0, 0.0, F_LO, LO_AMPLITUDE_V);
        repeat (3) begin
            @(negedge clk);
            check_state(model.STATE_OFF, "EN low");
        end

        // Raise EN after a clock edge
        $display("model_wake: wake-up");
        @(posedge clk);
        #(EN_PHASE_PS);
        en = 1'b1;
        en_time = $time;
        fork
            begin
                fork
                    @(posedge ready);
                    #(READY_TIMEOUT_CLOCKS * PERIOD_PS);
                join_any
                disable fork;
                if (ready !== 1'b1)
                    $fatal(1, "model_wake: READY did not rise within %0d clocks of EN",
                           READY_TIMEOUT_CLOCKS);

                // Gain just after READY
                $display("model_wake: gain after READY");
                gain_over(ready_time, ready_gain_db);
            end
            begin
                while (ready !== 1'b1) begin
                    @(negedge clk);
                    if (ready !== 1'b1)
                        check_state(model.STATE_WAKING, "waking");
                end
                repeat (3) begin
                    @(negedge clk);
                    check_state(model.STATE_READY, "ready");
                end
            end
        join
        check(fc_edge == FC_EDGE, $sformatf("FC released on edge %0d, expected %0d", fc_edge, FC_EDGE));
        check(ready_edge == READY_EDGE,
              $sformatf("READY rose on edge %0d, expected %0d", ready_edge, READY_EDGE));
        $display("fc_release_ns = %0.3f", fc_time / 1000.0);
        $display("ready_ns = %0.3f", (ready_time - en_time) / 1000.0);

        // Gain once settled
        // The RF and LO stop in between, because the model holds its state without
        // them and every 1 ps step costs run time.
        $display("model_wake: settled gain");
        source.stop();
        #(ready_time + SETTLED_DELAY_PS - RESTART_PS - $time);
        source.start(F_RF, RF_AMPLITUDE_V, 0.0, 0.0, F_LO, LO_AMPLITUDE_V);
        #(RESTART_PS);
        gain_over(ready_time + SETTLED_DELAY_PS, settled_gain_db);
        check_state(model.STATE_READY, "settled");
        $display("ready_gain_db = %.4f", ready_gain_db);
        $display("settled_gain_db = %.4f", settled_gain_db);
        check($abs(ready_gain_db - settled_gain_db) <= GAIN_TOLERANCE_DB,
              $sformatf("gain at READY %.3f dB, settled %.3f dB, more than %.1f dB apart",
                        ready_gain_db, settled_gain_db, GAIN_TOLERANCE_DB));

        // Drop EN with the RF still running
        $display("model_wake: EN fall");
        en = 1'b0;
        #1;
        check_state(model.STATE_OFF, "EN fall");
        repeat (2) begin
            @(negedge clk);
            check_state(model.STATE_OFF, "after EN fall");
        end
        source.stop();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

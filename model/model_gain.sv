// Conversion gain and intermodulation of the model

`timescale 1ps / 1ps

module model_gain;

    localparam int PERIOD_PS = 31250;
    localparam int STEP_PS = 1;
    localparam int READY_TIMEOUT_CLOCKS = 100;
    localparam real SECONDS_PER_TICK = 1e-12;
    localparam real LO_EDGE_S = 30e-12;
    localparam real SETTLED_BIAS = 0.999;

    // Bench settings
    real f_lo = 2.43e9;
    real f_rf1 = 2.44e9;
    real amp1 = 0.0;
    real f_rf2 = 0.0;
    real amp2 = 0.0;
    real lo_amp = 0.4;
    real window_s = 100e-9;
    real settle_s = 50e-9;
    real ready_wait_s = 1e-6;

    // Pins
    real rfin;
    real lop;
    real lon;
    logic clk = 1'b0;
    logic en;
    real ifp;
    real ifn;
    real idd;
    real if_difference;
    bit two_tones = 1'b0;
    logic ready;
    logic fc;
    logic [1:0] state;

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

    tone_meter #(.MIN_SAMPLES(1000)) if1_meter (.signal(if_difference));
    tone_meter #(.MIN_SAMPLES(1000)) if2_meter (.signal(if_difference));
    tone_meter #(.MIN_SAMPLES(1000)) im3_low_meter (.signal(if_difference));
    tone_meter #(.MIN_SAMPLES(1000)) im3_high_meter (.signal(if_difference));

    tone_source #(.STEP_PS(STEP_PS), .LO_EDGE_S(LO_EDGE_S)) source (
        .rfin(rfin),
        .lop (lop),
        .lon (lon)
    );

    always #(PERIOD_PS / 2) clk = !clk;

    // Take a plusarg, keeping the default when it is absent
    task automatic setting(input string name, inout real value, input bit required = 1'b0);
        string text;
        string rest;
        if (!$value$plusargs({name, "=%s"}, text)) begin
            if (required)
                $fatal(1, "model_gain: +%s= is missing", name);
        end else if ($sscanf(text, "%g%s", value, rest) != 1 || value - value != 0.0) begin
            $fatal(1, "model_gain: +%s=%s is not a number", name, text);
        end
    endtask

    // Refuse a window that is not whole periods of a product to within half a tick
    task automatic whole_periods(input string name, input real frequency_hz, input real length_s);
        real periods;
        periods = $floor(frequency_hz * length_s + 0.5);
        if (periods < 1.0 || $abs(length_s - periods / frequency_hz) > 0.501 * SECONDS_PER_TICK)
            $fatal(1, "model_gain: the %g s window holds %.6f periods of %s at %g Hz, not a whole number",
                   length_s, frequency_hz * length_s, name, frequency_hz);
    endtask

    initial begin
        real f_if1;
        real f_if2;
        real f_im3_low;
        real f_im3_high;
        real start_s;
        real stop_s;
        real if1_v;
        real if2_v;
        real im3_low_v;
        real im3_high_v;
        real phase;

        // Read the settings
        setting("f_lo", f_lo);
        setting("f_rf1", f_rf1);
        setting("amp1", amp1, 1'b1);
        setting("f_rf2", f_rf2);
        setting("amp2", amp2);
        setting("lo_amp", lo_amp);
        setting("window_s", window_s);
        setting("settle_s", settle_s);
        setting("ready_wait_s", ready_wait_s);
        if (!(amp1 > 0.0 && f_lo > 0.0 && f_rf1 > 0.0 && lo_amp > 0.0 && window_s > 0.0
              && settle_s >= 0.0 && ready_wait_s >= 0.0))
            $fatal(1, "model_gain: amp1, f_lo, f_rf1, lo_amp and window_s must be positive");
        two_tones = f_rf2 != 0.0 || amp2 != 0.0;
        if (two_tones && !(f_rf2 > 0.0 && amp2 > 0.0))
            $fatal(1, "model_gain: a second tone needs both +f_rf2 and +amp2 positive");

        // Check the window against every product
        window_s = $floor(window_s / SECONDS_PER_TICK + 0.5) * SECONDS_PER_TICK;
        f_if1 = $abs(f_rf1 - f_lo);
        f_if2 = $abs(f_rf2 - f_lo);
        f_im3_low = $abs(2.0 * f_rf1 - f_rf2 - f_lo);
        f_im3_high = $abs(2.0 * f_rf2 - f_rf1 - f_lo);
        whole_periods("if1", f_if1, window_s);
        if (two_tones) begin
            whole_periods("if2", f_if2, window_s);
            whole_periods("im3_low", f_im3_low, window_s);
            whole_periods("im3_high", f_im3_high, window_s);
        end

        // Hold EN low over two clock edges, then wake
        $display("model_gain: wake-up");
        #1 en = 1'b0;
        repeat (3) @(posedge clk);
        #1000 en = 1'b1;
        for (int clocks = 0; clocks < READY_TIMEOUT_CLOCKS && ready !== 1'b1; clocks++)
            #(PERIOD_PS);
        if (ready !== 1'b1)
            $fatal(1, "model_gain: READY did not rise within %0d clocks of EN", READY_TIMEOUT_CLOCKS);
        #(ready_wait_s / SECONDS_PER_TICK);

        // Run the RF and LO, then measure
        $display("model_gain: RF and LO at %0d ps steps", STEP_PS);
        source.start(f_rf1, amp1, f_rf2, amp2, f_lo, lo_amp);
        start_s = $realtime * SECONDS_PER_TICK + $floor(settle_s / SECONDS_PER_TICK + 0.5) * SECONDS_PER_TICK;
        stop_s = start_s + window_s;
        fork
            if1_meter.measure(f_if1, start_s, stop_s, if1_v, phase);
            if (two_tones) begin
                fork
                    if2_meter.measure(f_if2, start_s, stop_s, if2_v, phase);
                    im3_low_meter.measure(f_im3_low, start_s, stop_s, im3_low_v, phase);
                    im3_high_meter.measure(f_im3_high, start_s, stop_s, im3_high_v, phase);
                join
            end
            begin
                #(settle_s / SECONDS_PER_TICK);
                if (model.bias[0] < SETTLED_BIAS)
                    $fatal(1, "model_gain: the bias is at %.4f of its final value as the window opens, %s",
                           model.bias[0], "so +ready_wait_s must be longer");
            end
        join
        source.stop();

        $display("if1_v = %.6e", if1_v);
        $display("conv_gain_db = %.4f", 20.0 * $log10(if1_v / amp1));
        if (two_tones) begin
            $display("if2_v = %.6e", if2_v);
            $display("im3_low_v = %.6e", im3_low_v);
            $display("im3_high_v = %.6e", im3_high_v);
        end
        $finish;
    end

endmodule

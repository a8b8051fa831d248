// moomix sequencer self-checking testbench

`timescale 1ps / 1ps

module seq_bench;

    localparam int PERIOD_PS       = 31250;
    localparam int FC_EDGE         = 11;
    localparam int READY_EDGE      = 35;
    localparam int TOLERANCE_PS    = 10;
    localparam real SECONDS_PER_TICK = 1e-12;
    localparam real I_OFF_LIMIT_A  = 5e-6;
    localparam real POWER_LIMIT_W  = 10e-3;
    localparam real F_RF           = 2.44e9;
    localparam real F_LO           = 2.43e9;
    localparam real F_IF           = 10e6;
    localparam real RF_AMPLITUDE_V = 7.07e-3;
    localparam real LO_AMPLITUDE_V = 0.4;
    localparam int  WINDOW_PS      = 100000;
    localparam int  SETTLED_DELAY_PS = 1500000;
    localparam int  RESTART_PS     = 50000;
    localparam real GAIN_TOLERANCE_DB = 0.5;

    logic clk_source = 1'b0;
    logic clock_running = 1'b0;
    logic gating = 1'b1;
    logic en;
    logic fc;
    logic ready;
    logic [1:0] state;
    real rfin;
    real lop;
    real lon;
    real ifp;
    real ifn;
    real idd;
    real if_difference;

    int failures = 0;
    int checks = 0;
    int edges = 0;
    int fc_edge = -1;
    int ready_edge = -1;
    int ready_pulses = 0;
    int pulsing_states = 0;
    realtime en_time = 0;
    realtime fc_time = 0;
    realtime ready_time = 0;
    logic fc_seen_high = 1'b0;
    logic [5:0] forced_count;
    logic [1:0] forced_sync;
    logic forced_released;
    logic forced_flag;

    // Clock source
    always #(PERIOD_PS / 2) if (clock_running) clk_source = !clk_source;

    // Model with its sequencer and clock gate
    moomix_model model (
        .rfin (rfin),
        .lop  (lop),
        .lon  (lon),
        .clk  (clk_source),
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

    assign if_difference = ifp - ifn;

    tone_meter #(.MIN_SAMPLES(1000)) meter (.signal(if_difference));

    // Record edges and output changes
    always @(posedge model.gclk) edges++;

    always @(negedge fc) if (fc_edge < 0) begin
        fc_edge = edges;
        fc_time = $realtime - en_time;
    end

    always @(posedge fc) fc_seen_high = 1'b1;

    // Take READY's rise once it has held to the next picosecond
    // READY is decoded from three flops, so from some forced power-up states it
    // pulses for zero time while one clock edge updates them. Such pulses are
    // counted apart, and the phases that start from reset allow none.
    always @(posedge ready) begin
        realtime rise_time;
        rise_time = $realtime;
        #1;
        if (ready !== 1'b1) begin
            ready_pulses++;
        end else if (ready_edge < 0) begin
            ready_edge = edges;
            ready_time = rise_time - en_time;
        end
    end

    // EN phases after a clock edge, in ps
    function automatic int phase_of(input int index);
        case (index)
            0: return 1000;
            1: return 15625;
            2: return 30000;
            default: return 31200;
        endcase
    endfunction

    // Clocks after EN at which EN is dropped
    function automatic int cut_of(input int index);
        case (index)
            0: return 1;
            1: return 2;
            2: return 5;
            3: return 10;
            4: return 11;
            5: return 20;
            6: return 34;
            default: return 35;
        endcase
    endfunction

`include "bench_checks.svh"

    task automatic clear_record();
        edges = 0;
        fc_edge = -1;
        ready_edge = -1;
        ready_pulses = 0;
        fc_seen_high = 1'b0;
    endtask

    task automatic wait_periods(input int count);
        repeat (count) #(PERIOD_PS);
    endtask

    task automatic check_reset_state(input string where);
        check(fc === 1'b1, $sformatf("%s: FC is %b, expected 1", where, fc));
        check(ready === 1'b0, $sformatf("%s: READY is %b, expected 0", where, ready));
    endtask

    // Check the power state once a period until READY and a few periods beyond
    task automatic watch_power(input int periods, input string where);
        repeat (periods) begin
            #(PERIOD_PS);
            check_power(ready === 1'b1 ? model.STATE_READY : model.STATE_WAKING, where);
        end
    endtask

    // Raise EN at a given phase after a source rising edge and check the full sequence
    task automatic wake_and_check(input int phase_ps, input string name);
        @(posedge clk_source);
        #(phase_ps);
        clear_record();
        en = 1'b1;
        en_time = $realtime;
        #1;
        check_power(model.STATE_WAKING, $sformatf("%s: EN rise", name));
        #(PERIOD_PS - 1);
        watch_power(READY_EDGE + 3, name);
        check_power(model.STATE_READY, $sformatf("%s: end", name));
        check(fc_edge == FC_EDGE,
              $sformatf("%s: FC released on edge %0d, expected %0d", name, fc_edge, FC_EDGE));
        check(ready_edge == READY_EDGE,
              $sformatf("%s: READY rose on edge %0d, expected %0d", name, ready_edge, READY_EDGE));
        check(fc_time > (FC_EDGE - 1) * PERIOD_PS && fc_time <= FC_EDGE * PERIOD_PS + TOLERANCE_PS,
              $sformatf("%s: FC released %0.0f ps after EN", name, fc_time));
        check(ready_time > (READY_EDGE - 1) * PERIOD_PS
              && ready_time <= READY_EDGE * PERIOD_PS + TOLERANCE_PS,
              $sformatf("%s: READY rose %0.0f ps after EN", name, ready_time));
        check(fc === 1'b0 && ready === 1'b1, $sformatf("%s: not ready at the end", name));
        check(ready_pulses == 0, $sformatf("%s: READY pulsed for zero time %0d times", name, ready_pulses));
        if (gating)
            check(edges == READY_EDGE,
                  $sformatf("%s: %0d gated edges, the clock did not stop at READY", name, edges));
    endtask

    // Force a power-up state with EN high and run it to the end
    task automatic power_up_state(input int count, input int sync, input bit released,
                                  input bit ready_flag);
        int expected;
        int reference_count;
        logic [1:0] reference_sync;
        bit reference_flag;
        bit reference_released;

        clock_running = 1'b0;
        clk_source = 1'b0;
        en = 1'b1;
        #(PERIOD_PS);
        forced_count = 6'(count);
        forced_sync = 2'(sync);
        forced_released = released;
        forced_flag = ready_flag;
        force model.sequencer.count = forced_count;
        force model.sequencer.enable_sync = forced_sync;
        force model.sequencer.released = forced_released;
        force model.sequencer.ready_flag = forced_flag;
        #1;
        release model.sequencer.count;
        release model.sequencer.enable_sync;
        release model.sequencer.released;
        release model.sequencer.ready_flag;
        #1;
        clear_record();
        fc_seen_high = fc;

        // Step a reference count to the edge of READY
        reference_sync = 2'(sync);
        reference_count = count;
        reference_flag = ready_flag;
        reference_released = released;
        expected = 0;
        while (!(reference_flag && reference_released && reference_count == 32)
               && expected < 200) begin
            expected++;
            reference_flag = reference_count == 32;
            reference_released = reference_count >= 8;
            if (reference_sync[1] && reference_count != 32)
                reference_count = (reference_count + 1) % 64;
            reference_sync = {reference_sync[0], 1'b1};
        end

        clock_running = 1'b1;
        wait_periods(100);
        clock_running = 1'b0;
        #(PERIOD_PS);

        check(ready === 1'b1 && fc === 1'b0,
              $sformatf("power-up count %0d sync %0d released %0d flag %0d: did not end ready",
                        count, sync, released, ready_flag));
        check_power(model.STATE_READY, $sformatf("power-up count %0d sync %0d", count, sync));
        if (expected > 0)
            check(ready_edge == expected,
                  $sformatf("power-up count %0d sync %0d released %0d flag %0d: READY on edge %0d, expected %0d",
                            count, sync, released, ready_flag, ready_edge, expected));
        check(edges == expected,
              $sformatf("power-up count %0d sync %0d: %0d gated edges, expected %0d",
                        count, sync, edges, expected));
        if (ready_pulses > 0)
            pulsing_states++;
        if (count > 32)
            check(fc_seen_high,
                  $sformatf("power-up count %0d sync %0d released %0d: FC never reasserted",
                            count, sync, released));
        en = 1'b0;
        #1;
        check_power(model.STATE_OFF, $sformatf("power-up count %0d sync %0d: EN fall", count, sync));
        #(PERIOD_PS - 1);
    endtask

    // Wake with the RF and LO running and compare the gain at READY with the settled gain
    task automatic rf_wake();
        longint ready_ps;
        real ready_gain_db;
        real settled_gain_db;

        // EN low over three clocks with the RF and LO running
        source.start(F_RF, RF_AMPLITUDE_V, 0.0, 0.0, F_LO, LO_AMPLITUDE_V);
        repeat (3) @(negedge clk_source);
        check(ifp == 0.0 && ifn == 0.0, $sformatf("RF wake: IF at %g V and %g V with EN low", ifp, ifn));
        check_power(model.STATE_OFF, "RF wake: EN low");

        // Wake and measure from READY
        @(posedge clk_source);
        #(1000);
        clear_record();
        en = 1'b1;
        en_time = $realtime;
        fork
            wait (ready_edge >= 0);
            wait_periods(READY_EDGE + 4);
        join_any
        disable fork;
        check(ready_edge == READY_EDGE,
              $sformatf("RF wake: READY rose on edge %0d, expected %0d", ready_edge, READY_EDGE));
        if (ready_edge >= 0) begin
            ready_ps = $time;
            gain_over(ready_ps, ready_gain_db);
            check_power(model.STATE_READY, "RF wake: after READY");

            // Settled gain, the RF and LO stopped in between to save run time
            source.stop();
            #(ready_ps + SETTLED_DELAY_PS - RESTART_PS - $time);
            source.start(F_RF, RF_AMPLITUDE_V, 0.0, 0.0, F_LO, LO_AMPLITUDE_V);
            #(RESTART_PS);
            gain_over(ready_ps + SETTLED_DELAY_PS, settled_gain_db);
            $display("seq_bench: gain %.3f dB at READY and %.3f dB settled", ready_gain_db,
                     settled_gain_db);
            check($abs(ready_gain_db - settled_gain_db) <= GAIN_TOLERANCE_DB,
                  $sformatf("RF wake: gain at READY %.3f dB, settled %.3f dB, more than %.1f dB apart",
                            ready_gain_db, settled_gain_db, GAIN_TOLERANCE_DB));
        end else begin
            check(1'b0, "RF wake: READY did not rise, so the gain was not measured");
        end

        // Drop EN
        en = 1'b0;
        #1;
        check_reset_state("RF wake: EN fall");
        check_power(model.STATE_OFF, "RF wake: EN fall");
        check(ifp == 0.0 && ifn == 0.0, $sformatf("RF wake: IF at %g V and %g V after EN fell", ifp, ifn));
        source.stop();
        wait_periods(3);
    endtask

    initial begin
        int phase;
        int cut;

        // Reset state with the clock running
        // EN starts unknown, because a variable declared low shows no falling edge
        $display("seq_bench: reset");
        clock_running = 1'b1;
        #1 en = 1'b0;
        #1;
        check_reset_state("time zero");
        check_power(model.STATE_OFF, "time zero");
        wait_periods(3);
        check_reset_state("EN low over three clocks");
        check_power(model.STATE_OFF, "EN low over three clocks");
        check(edges == 0, "gated clock ran while EN was low");

        // Power limits at the typical corner
        check(model.i_off_a[0] <= I_OFF_LIMIT_A,
              $sformatf("i_off is %g A, above %g A", model.i_off_a[0], I_OFF_LIMIT_A));
        check(model.i_ready_a[0] * model.vdd_v[0] <= POWER_LIMIT_W,
              $sformatf("active power is %g W, above %g W", model.i_ready_a[0] * model.vdd_v[0],
                        POWER_LIMIT_W));
        check(model.i_wake_a[0] > model.i_off_a[0],
              $sformatf("i_wake %g A is not above i_off %g A", model.i_wake_a[0], model.i_off_a[0]));

        // Normal wake-up at several EN phases
        for (int i = 0; i < 4; i++) begin
            phase = phase_of(i);
            $display("seq_bench: wake-up, EN %0d ps after a clock edge", phase);
            wake_and_check(phase, $sformatf("wake at phase %0d ps", phase));
            if (i == 0) begin
                $display("fc_release_clocks = %0d", fc_edge);
                $display("ready_clocks = %0d", ready_edge);
                $display("fc_release_ns = %0.3f", fc_time / 1000.0);
                $display("ready_ns = %0.3f", ready_time / 1000.0);
            end

            // Hold READY for a while
            wait_periods(10);
            check(ready === 1'b1 && fc === 1'b0, "READY or FC moved after the end");
            check_power(model.STATE_READY, "READY held");

            // Drop EN
            en = 1'b0;
            #1;
            check_reset_state("EN fall after READY");
            check_power(model.STATE_OFF, "EN fall after READY");
            wait_periods(3);
        end

        // Gain at READY against the settled gain, with the RF and LO running
        $display("seq_bench: wake-up with the RF and LO running");
        rf_wake();

        // Count held at the end with an ungated clock
        // The model's gate output is forced to the source clock, so the sequencer
        // keeps its clock after READY as it would with the gate cell broken open.
        $display("seq_bench: hold at the end with an ungated clock");
        gating = 1'b0;
        force model.gclk = clk_source;
        wake_and_check(7000, "ungated wake");
        wait_periods(70);
        check(ready === 1'b1 && fc === 1'b0, "ungated: READY or FC left the end state");
        check(ready_edge == READY_EDGE, "ungated: READY edge moved");
        check_power(model.STATE_READY, "ungated hold");
        en = 1'b0;
        #1;
        check_reset_state("ungated EN fall");
        check_power(model.STATE_OFF, "ungated EN fall");
        release model.gclk;
        gating = 1'b1;
        wait_periods(3);

        // EN dropped in mid-wake-up
        for (int i = 0; i < 8; i++) begin
            cut = cut_of(i);
            $display("seq_bench: EN dropped after %0d clocks", cut);
            @(posedge clk_source);
            #(5000);
            en = 1'b1;
            #1;
            check_power(model.STATE_WAKING, $sformatf("EN high before a cut at %0d", cut));
            #(cut * PERIOD_PS - 1);
            en = 1'b0;
            #1;
            check_reset_state($sformatf("EN dropped after %0d clocks", cut));
            check_power(model.STATE_OFF, $sformatf("EN dropped after %0d clocks", cut));
            wait_periods(2);
            check_reset_state($sformatf("two clocks after EN dropped at %0d", cut));
            check_power(model.STATE_OFF, $sformatf("two clocks after EN dropped at %0d", cut));
            wake_and_check(9000, $sformatf("wake after a cut at %0d", cut));
            en = 1'b0;
            wait_periods(2);
        end

        // EN toggling faster than the synchroniser
        $display("seq_bench: EN toggling");
        clear_record();
        repeat (20) begin
            en = 1'b1;
            #1;
            check_power(model.STATE_WAKING, "short EN pulse");
            #(PERIOD_PS / 3 - 1);
            en = 1'b0;
            #1;
            check_power(model.STATE_OFF, "between short EN pulses");
            #(PERIOD_PS / 2 - 1);
        end
        check(fc_edge < 0 && ready_edge < 0 && ready_pulses == 0, "short EN pulses moved FC or READY");
        check_reset_state("after short EN pulses");
        repeat (6) begin
            en = 1'b1;
            wait_periods(5);
            check_power(model.STATE_WAKING, "EN high for five clocks");
            en = 1'b0;
            #1;
            check_reset_state("EN toggled after five clocks");
            check_power(model.STATE_OFF, "EN toggled after five clocks");
            #(PERIOD_PS / 2);
        end
        wake_and_check(12000, "wake after toggling");
        en = 1'b0;
        wait_periods(2);

        // No clock
        $display("seq_bench: no clock");
        clock_running = 1'b0;
        clk_source = 1'b0;
        clear_record();
        en = 1'b1;
        wait_periods(200);
        check_reset_state("EN high with no clock");
        check_power(model.STATE_WAKING, "EN high with no clock");
        check(edges == 0, "gated edges with no clock");
        en = 1'b0;
        #1;
        check_power(model.STATE_OFF, "EN fall with no clock");
        #(PERIOD_PS - 1);
        clock_running = 1'b1;
        wait_periods(2);

        // Every power-up state with EN high
        $display("seq_bench: power-up states");
        for (int count = 0; count < 64; count++)
            for (int sync = 0; sync < 4; sync++)
                for (int released = 0; released < 2; released++)
                    for (int flag = 0; flag < 2; flag++)
                        power_up_state(count, sync, released[0], flag[0]);
        $display("seq_bench: READY pulsed for zero time in %0d forced power-up states", pulsing_states);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// mix_seq self-checking testbench

`timescale 1ps / 1ps

module seq_bench;

    localparam int PERIOD_PS       = 31250;
    localparam int FC_EDGE         = 11;
    localparam int READY_EDGE      = 35;
    localparam int TOLERANCE_PS    = 10;

    logic clk_source = 1'b0;
    logic clock_running = 1'b0;
    logic gating = 1'b1;
    logic en;
    logic gate_open;
    logic gclk;
    logic fc;
    logic ready;

    int failures = 0;
    int checks = 0;
    int edges = 0;
    int fc_edge = -1;
    int ready_edge = -1;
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

    // Clock gate as the kit cell does it
    // The enable is latched while the clock is low, so READY rising just
    // after an edge stops the clock before the next one.
    always_latch if (!clk_source) gate_open = en && !ready;
    assign gclk = gating ? (clk_source && gate_open) : clk_source;

    mix_seq dut (
        .clk  (gclk),
        .en   (en),
        .fc   (fc),
        .ready(ready)
    );

    // Record edges and output changes
    always @(posedge gclk) edges++;

    always @(negedge fc) if (fc_edge < 0) begin
        fc_edge = edges;
        fc_time = $realtime - en_time;
    end

    always @(posedge fc) fc_seen_high = 1'b1;

    always @(posedge ready) if (ready_edge < 0) begin
        ready_edge = edges;
        ready_time = $realtime - en_time;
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

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t ps: %s", $time, message);
        end
    endtask

    task automatic clear_record();
        edges = 0;
        fc_edge = -1;
        ready_edge = -1;
        fc_seen_high = 1'b0;
    endtask

    task automatic wait_periods(input int count);
        repeat (count) #(PERIOD_PS);
    endtask

    task automatic check_reset_state(input string where);
        check(fc === 1'b1, $sformatf("%s: FC is %b, expected 1", where, fc));
        check(ready === 1'b0, $sformatf("%s: READY is %b, expected 0", where, ready));
    endtask

    // Raise EN at a given phase after a source rising edge and check the full sequence
    task automatic wake_and_check(input int phase_ps, input string name);
        @(posedge clk_source);
        #(phase_ps);
        clear_record();
        en = 1'b1;
        en_time = $realtime;
        wait_periods(READY_EDGE + 4);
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
        force dut.count = forced_count;
        force dut.enable_sync = forced_sync;
        force dut.released = forced_released;
        force dut.ready_flag = forced_flag;
        #1;
        release dut.count;
        release dut.enable_sync;
        release dut.released;
        release dut.ready_flag;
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
        if (expected > 0)
            check(ready_edge == expected,
                  $sformatf("power-up count %0d sync %0d released %0d flag %0d: READY on edge %0d, expected %0d",
                            count, sync, released, ready_flag, ready_edge, expected));
        check(edges == expected,
              $sformatf("power-up count %0d sync %0d: %0d gated edges, expected %0d",
                        count, sync, edges, expected));
        if (count > 32)
            check(fc_seen_high,
                  $sformatf("power-up count %0d sync %0d released %0d: FC never reasserted",
                            count, sync, released));
        en = 1'b0;
        #(PERIOD_PS);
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
        wait_periods(3);
        check_reset_state("EN low over three clocks");
        check(edges == 0, "gated clock ran while EN was low");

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

            // Drop EN
            en = 1'b0;
            #1;
            check_reset_state("EN fall after READY");
            wait_periods(3);
        end

        // Count held at the end with an ungated clock
        $display("seq_bench: hold at the end with an ungated clock");
        gating = 1'b0;
        wake_and_check(7000, "ungated wake");
        wait_periods(70);
        check(ready === 1'b1 && fc === 1'b0, "ungated: READY or FC left the end state");
        check(ready_edge == READY_EDGE, "ungated: READY edge moved");
        en = 1'b0;
        #1;
        check_reset_state("ungated EN fall");
        gating = 1'b1;
        wait_periods(3);

        // EN dropped in mid-wake-up
        for (int i = 0; i < 8; i++) begin
            cut = cut_of(i);
            $display("seq_bench: EN dropped after %0d clocks", cut);
            @(posedge clk_source);
            #(5000);
            en = 1'b1;
            wait_periods(cut);
            en = 1'b0;
            #1;
            check_reset_state($sformatf("EN dropped after %0d clocks", cut));
            wait_periods(2);
            check_reset_state($sformatf("two clocks after EN dropped at %0d", cut));
            wake_and_check(9000, $sformatf("wake after a cut at %0d", cut));
            en = 1'b0;
            wait_periods(2);
        end

        // EN toggling faster than the synchroniser
        $display("seq_bench: EN toggling");
        clear_record();
        repeat (20) begin
            en = 1'b1;
            #(PERIOD_PS / 3);
            en = 1'b0;
            #(PERIOD_PS / 2);
        end
        check(fc_edge < 0 && ready_edge < 0, "short EN pulses moved FC or READY");
        check_reset_state("after short EN pulses");
        repeat (6) begin
            en = 1'b1;
            wait_periods(5);
            en = 1'b0;
            #1;
            check_reset_state("EN toggled after five clocks");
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
        check(edges == 0, "gated edges with no clock");
        en = 1'b0;
        #(PERIOD_PS);
        clock_running = 1'b1;
        wait_periods(2);

        // Every power-up state with EN high
        $display("seq_bench: power-up states");
        for (int count = 0; count < 64; count++)
            for (int sync = 0; sync < 4; sync++)
                for (int released = 0; released < 2; released++)
                    for (int flag = 0; flag < 2; flag++)
                        power_up_state(count, sync, released[0], flag[0]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

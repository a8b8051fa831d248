// moomix real-number model

`timescale 1ps / 1ps

module moomix_model (
    input  real        rfin,
    input  real        lop,
    input  real        lon,
    input  logic       clk,
    input  logic       en,
    output real        ifp,
    output real        ifn,
    output logic       ready,
    output logic       fc,
    output real        idd,
    output logic [1:0] state
);

    localparam logic [1:0] STATE_OFF    = 2'd0;
    localparam logic [1:0] STATE_WAKING = 2'd1;
    localparam logic [1:0] STATE_READY  = 2'd2;
    localparam real PI = 3.14159265358979323846;
    localparam real SECONDS_PER_TICK = 1e-12;

    // Block parameters and analog state
    // Every real that the event loop reads is a one-element array. vvp reads an
    // array element in a few instructions but a real variable through its VPI
    // handle in several hundred, which made the model several times slower.
    real gm_s [1];
    real g3_a_per_v3 [1];
    real i_limit_a [1];
    real commutation [1];
    real r_if_ohm [1];
    real f_pole_hz [1];
    real if_cm_v [1];
    real i_off_a [1];
    real i_wake_a [1];
    real i_ready_a [1];
    real gm_delay_s [1];
    real gm_tau_s [1];
    real quad_delay_s [1];
    real quad_tau_s [1];
    real vdd_v [1];

    real  if_tau_s [1];
    real  if_gain [1];
    real  i_max [1];
    real  now [1];
    real  last_time [1];
    real  enable_time [1];
    real  gm_age [1];
    real  quad_age [1];
    real  decay_interval [1];
    real  decay [1];
    real  bias [1];
    real  rf [1];
    real  gm_current [1];
    real  limit_ratio [1];
    real  lo_difference [1];
    real  last_lo [1];
    real  crossing [1];
    real  target [1];
    real  if_voltage [1];
    real  common_mode [1];
    logic enable_seen = 1'b0;

    logic gate_open;
    logic gclk;

    // Read one block parameter
    task automatic read_parameter(input string name, output real value, inout int bad);
        string text;
        string rest;
        value = 0.0;
        if (!$value$plusargs({name, "=%s"}, text)) begin
            $display("moomix_model: +%s= is missing", name);
            bad++;
        end else if ($sscanf(text, "%g%s", value, rest) != 1 || value - value != 0.0) begin
            $display("moomix_model: +%s=%s is not a number", name, text);
            bad++;
        end
    endtask

    // Refuse a parameter outside its range
    task automatic require(input bit condition, input string message, inout int bad);
        if (!condition) begin
            $display("moomix_model: %s", message);
            bad++;
        end
    endtask

    initial begin : run
        int bad;
        bad = 0;

        // Start from power-down, with no decay computed yet
        last_time[0] = 0.0;
        decay_interval[0] = -1.0;
        bias[0] = 0.0;
        gm_current[0] = 0.0;
        last_lo[0] = 0.0;
        if_voltage[0] = 0.0;
        common_mode[0] = 0.0;

        // Read the parameters
        read_parameter("gm_s", gm_s[0], bad);
        read_parameter("g3_a_per_v3", g3_a_per_v3[0], bad);
        i_limit_a[0] = 0.0;
        if ($test$plusargs("i_limit_a="))
            read_parameter("i_limit_a", i_limit_a[0], bad);
        read_parameter("commutation", commutation[0], bad);
        read_parameter("r_if_ohm", r_if_ohm[0], bad);
        read_parameter("f_pole_hz", f_pole_hz[0], bad);
        read_parameter("if_cm_v", if_cm_v[0], bad);
        read_parameter("i_off_a", i_off_a[0], bad);
        read_parameter("i_wake_a", i_wake_a[0], bad);
        read_parameter("i_ready_a", i_ready_a[0], bad);
        read_parameter("gm_delay_s", gm_delay_s[0], bad);
        read_parameter("gm_tau_s", gm_tau_s[0], bad);
        read_parameter("quad_delay_s", quad_delay_s[0], bad);
        read_parameter("quad_tau_s", quad_tau_s[0], bad);
        read_parameter("vdd_v", vdd_v[0], bad);
        if (bad > 0)
            $fatal(1, "moomix_model: %0d block parameters missing or not numbers", bad);

        // Check their ranges
        require(gm_s[0] > 0.0, "gm_s must be positive", bad);
        require(commutation[0] > 0.0, "commutation must be positive", bad);
        require(i_limit_a[0] >= 0.0, "i_limit_a must not be negative", bad);
        require(r_if_ohm[0] > 0.0, "r_if_ohm must be positive", bad);
        require(f_pole_hz[0] > 0.0, "f_pole_hz must be positive", bad);
        require(i_off_a[0] >= 0.0 && i_wake_a[0] >= 0.0 && i_ready_a[0] >= 0.0,
                "supply currents must not be negative", bad);
        require(gm_delay_s[0] >= 0.0 && quad_delay_s[0] >= 0.0, "bias delays must not be negative", bad);
        require(gm_tau_s[0] > 0.0 && quad_tau_s[0] > 0.0, "bias time constants must be positive", bad);
        require(vdd_v[0] > 0.0, "vdd_v must be positive", bad);
        if (bad > 0)
            $fatal(1, "moomix_model: %0d block parameters out of range", bad);

        // tau = 1/(2 pi f_pole), and R*(pi/2)*c for the quad's IF voltage
        if_tau_s[0] = 1.0 / (2.0 * PI * f_pole_hz[0]);
        if_gain[0] = r_if_ohm[0] * PI / 2.0 * commutation[0];

        // I_max*tanh(gm*v/I_max) expands as gm*v - g3*v^3 with I_max = sqrt(gm^3/(3*g3))
        // A stage that expands (g3 of zero or below) keeps the cubic, which cannot
        // turn over, and is marked by an I_max of zero.
        i_max[0] = g3_a_per_v3[0] > 0.0 ? $sqrt(gm_s[0] * gm_s[0] * gm_s[0] / (3.0 * g3_a_per_v3[0])) : 0.0;

        // Advance the analog state now and at each input event
        // i_d is held between events, so the IF pole is solved exactly over each
        // interval and the model needs no time step of its own.
        forever begin
            now[0] = $realtime * SECONDS_PER_TICK;
            lo_difference[0] = lop - lon;

            // R*i_out = R*(pi/2)*c*sign(lop - lon)*i_d, with i_d held since the last event
            // lop - lon is taken to move linearly between events, and the quad
            // switches at its interpolated zero crossing. Switching on the event
            // grid instead repeats the grid's rounding of the LO edges, which for a
            // 2.43 GHz LO and a 1 ps step puts spurs every 10 MHz around the LO.
            target[0] = if_gain[0] * gm_current[0];
            if (last_lo[0] * lo_difference[0] < 0.0) begin
                crossing[0] = last_time[0] + (now[0] - last_time[0]) * last_lo[0]
                              / (last_lo[0] - lo_difference[0]);
                if (last_lo[0] < 0.0)
                    target[0] = -target[0];

                // v_d relaxes toward R*i_out with tau, on each side of the crossing
                if_voltage[0] = target[0] + (if_voltage[0] - target[0])
                                * $exp((last_time[0] - crossing[0]) / if_tau_s[0]);
                if_voltage[0] = -target[0] + (if_voltage[0] + target[0])
                                * $exp((crossing[0] - now[0]) / if_tau_s[0]);
            end else begin
                if (last_lo[0] < 0.0 || (last_lo[0] == 0.0 && lo_difference[0] < 0.0))
                    target[0] = -target[0];
                else if (last_lo[0] == 0.0 && lo_difference[0] == 0.0)
                    target[0] = 0.0;

                // v_d relaxes toward R*i_out with tau over the interval
                // The decay of the last interval is kept, because the benches step evenly.
                if (now[0] - last_time[0] != decay_interval[0]) begin
                    decay_interval[0] = now[0] - last_time[0];
                    decay[0] = $exp(-decay_interval[0] / if_tau_s[0]);
                end
                if_voltage[0] = target[0] + (if_voltage[0] - target[0]) * decay[0];
            end
            last_time[0] = now[0];
            last_lo[0] = lo_difference[0];

            if (en) begin
                // b(t) = b_gm(t)*b_quad(t), each 1 - exp(-(t - t_en - delay)/tau) after its delay
                // Once b rounds to 1 it stays there, so it is no longer computed.
                if (bias[0] < 1.0) begin
                    if (!enable_seen) begin
                        enable_seen = 1'b1;
                        enable_time[0] = now[0];
                    end
                    gm_age[0] = now[0] - enable_time[0] - gm_delay_s[0];
                    quad_age[0] = now[0] - enable_time[0] - quad_delay_s[0];
                    bias[0] = gm_age[0] > 0.0 && quad_age[0] > 0.0
                              ? (1.0 - $exp(-gm_age[0] / gm_tau_s[0])) * (1.0 - $exp(-quad_age[0] / quad_tau_s[0]))
                              : 0.0;

                    // cm = b(t)*if_cm_v
                    common_mode[0] = bias[0] * if_cm_v[0];
                end

                // i_d = b(t)*I_max*tanh(gm*v/I_max), or b(t)*(gm*v - g3*v^3) when expanding
                rf[0] = rfin;
                gm_current[0] = i_max[0] > 0.0 ? i_max[0] * $tanh(gm_s[0] * rf[0] / i_max[0])
                                : rf[0] * (gm_s[0] - g3_a_per_v3[0] * rf[0] * rf[0]);

                // i_d/(1 + (i_d/I_lim)^4)^(1/4), when a limit is given
                // The quad's sources cut off once the RF current passes the tail
                // current, which compresses faster than the tanh. The fourth-power
                // limit adds that knee and leaves the tanh's third-order term for IM3.
                if (i_limit_a[0] > 0.0) begin
                    limit_ratio[0] = gm_current[0] * gm_current[0] / (i_limit_a[0] * i_limit_a[0]);
                    gm_current[0] = gm_current[0] / $sqrt($sqrt(1.0 + limit_ratio[0] * limit_ratio[0]));
                end
                gm_current[0] = bias[0] * gm_current[0];
            end else begin
                // Power-down, with no bias and no IF
                enable_seen = 1'b0;
                bias[0] = 0.0;
                gm_current[0] = 0.0;
                if_voltage[0] = 0.0;
                common_mode[0] = 0.0;
            end

            // ifp and ifn = cm +- v_d/2
            ifp = common_mode[0] + 0.5 * if_voltage[0];
            ifn = common_mode[0] - 0.5 * if_voltage[0];

            @(rfin, lop, lon, clk, en, ready);
        end
    end

    // Clock gate as in moomix_system
    // The latch tests CLK and EN itself rather than their AND, so EN rising in a
    // high clock phase finds it closed and no runt reaches the sequencer.
    always_latch
        if (!(clk && en))
            gate_open = en && !ready;

    assign gclk = clk && en && gate_open;

    mix_seq sequencer (
        .clk  (gclk),
        .en   (en),
        .fc   (fc),
        .ready(ready)
    );

    // Power state and supply current
    assign state = en !== 1'b1 ? STATE_OFF : ready === 1'b1 ? STATE_READY : STATE_WAKING;

    assign idd = state == STATE_OFF ? i_off_a[0] : state == STATE_WAKING ? i_wake_a[0] : i_ready_a[0];

endmodule

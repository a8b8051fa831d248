// Tone meter and tone source

`timescale 1ps / 1ps

module tone_meter #(
    parameter int MIN_SAMPLES = 100
) (
    input real signal
);

    localparam real PI = 3.14159265358979323846;
    localparam real SECONDS_PER_TICK = 1e-12;

    // Correlation state
    // The reals that the sampling code reads are one-element arrays, because vvp
    // reads an array element in a few instructions and a real variable through
    // its VPI handle in several hundred.
    real omega_per_tick [1];
    real stop_angle [1];
    real angle [1];
    real value [1];
    real jump [1];
    real held_value [1];
    real in_phase [1];
    real quadrature [1];
    real samples [1];

    initial
        if (MIN_SAMPLES < 1)
            $fatal(1, "%m: MIN_SAMPLES is %0d, at least 1 is needed", MIN_SAMPLES);

    // Measure amplitude and phase over [start_s, stop_s)
    // The window edges are taken to the nearest picosecond. The phase is that of
    // cos(2 pi f t) with t counted from time zero.
    task automatic measure(input real frequency_hz, input real start_s, input real stop_s,
                           output real amplitude, output real phase);
        longint start_tick;
        longint stop_tick;
        real start_angle;
        start_tick = longint'($floor(start_s / SECONDS_PER_TICK + 0.5));
        stop_tick = longint'($floor(stop_s / SECONDS_PER_TICK + 0.5));
        if (!(frequency_hz > 0.0))
            $fatal(1, "%m: frequency %g Hz is not positive", frequency_hz);
        if (stop_tick <= start_tick)
            $fatal(1, "%m: window [%g, %g) s is empty", start_s, stop_s);
        if (start_tick < $time)
            $fatal(1, "%m: window starts at %g s, before the present %g s", start_s,
                   $realtime * SECONDS_PER_TICK);

        // Open the window
        #(start_tick - $time);
        omega_per_tick[0] = 2.0 * PI * frequency_hz * SECONDS_PER_TICK;
        start_angle = omega_per_tick[0] * start_tick;
        stop_angle[0] = omega_per_tick[0] * stop_tick;
        samples[0] = 0.0;

        // Correlate each step of the signal inside the window
        // The signal is held between its changes, so the integral of x(t)cos(wt)
        // over the window is, by parts, x(stop)sin(w stop) - x(start)sin(w start)
        // less the sum of each step's size times sin(wt) at its time, all over w,
        // and likewise for sin(wt). That is exact whatever the step. The value at
        // the start is read where the sampling begins to wait, so a change in the
        // same time step is never lost between the two.
        fork
            begin : sampling
                held_value[0] = signal;
                in_phase[0] = -held_value[0] * $sin(start_angle);
                quadrature[0] = held_value[0] * $cos(start_angle);
                forever begin
                    @(signal);
                    angle[0] = omega_per_tick[0] * $realtime;
                    value[0] = signal;
                    jump[0] = value[0] - held_value[0];
                    held_value[0] = value[0];
                    in_phase[0] = in_phase[0] - jump[0] * $sin(angle[0]);
                    quadrature[0] = quadrature[0] + jump[0] * $cos(angle[0]);
                    if (angle[0] < stop_angle[0])
                        samples[0] = samples[0] + 1.0;
                end
            end
        join_none

        // Close it with the value held at its end
        #(stop_tick - start_tick);
        disable sampling;
        in_phase[0] = in_phase[0] + held_value[0] * $sin(stop_angle[0]);
        quadrature[0] = quadrature[0] - held_value[0] * $cos(stop_angle[0]);

        if (samples[0] < MIN_SAMPLES)
            $fatal(1, "%m: %0.0f samples in [%g, %g) s, fewer than %0d", samples[0],
                   start_tick * SECONDS_PER_TICK, stop_tick * SECONDS_PER_TICK, MIN_SAMPLES);
        amplitude = 2.0 / (stop_angle[0] - start_angle)
                    * $sqrt(in_phase[0] * in_phase[0] + quadrature[0] * quadrature[0]);
        phase = $atan2(-quadrature[0], in_phase[0]);
    endtask

endmodule

// RF tones and LO for the model's benches

module tone_source #(
    parameter int  STEP_PS = 1,
    parameter real LO_EDGE_S = 30e-12
) (
    output real rfin,
    output real lop,
    output real lon
);

    localparam real PI = 3.14159265358979323846;
    localparam real SECONDS_PER_TICK = 1e-12;

    // Tone and LO settings
    // As in tone_meter, the reals read at every step are one-element arrays.
    real  amplitude [2];
    real  tone_cos [2];
    real  tone_sin [2];
    real  step_cos [2];
    real  step_sin [2];
    real  next_cos [1];
    real  f_lo;
    real  lo_amp;
    real  lo_slope;
    real  lo_flat_low;
    real  lo_flat_high;
    event start_request;
    event stop_request;

    initial begin
        rfin = 0.0;
        lop = 0.0;
        lon = 0.0;
    end

    // Start the tones and the LO at the present time
    // The phases are those of cos(2 pi f t) with t counted from time zero. An
    // amplitude of 0 leaves that tone out.
    task automatic start(input real f_rf1, input real amp1, input real f_rf2, input real amp2,
                         input real f_lo_hz, input real lo_amp_v);
        real now;
        now = $realtime * SECONDS_PER_TICK;
        amplitude[0] = amp1;
        amplitude[1] = amp2;
        tone_cos[0] = $cos(2.0 * PI * f_rf1 * now);
        tone_sin[0] = $sin(2.0 * PI * f_rf1 * now);
        tone_cos[1] = $cos(2.0 * PI * f_rf2 * now);
        tone_sin[1] = $sin(2.0 * PI * f_rf2 * now);
        step_cos[0] = $cos(2.0 * PI * f_rf1 * STEP_PS * SECONDS_PER_TICK);
        step_sin[0] = $sin(2.0 * PI * f_rf1 * STEP_PS * SECONDS_PER_TICK);
        step_cos[1] = $cos(2.0 * PI * f_rf2 * STEP_PS * SECONDS_PER_TICK);
        step_sin[1] = $sin(2.0 * PI * f_rf2 * STEP_PS * SECONDS_PER_TICK);
        f_lo = f_lo_hz;
        lo_amp = lo_amp_v;
        lo_slope = 2.0 / (LO_EDGE_S * f_lo);
        lo_flat_low = 0.25 - 1.0 / lo_slope;
        lo_flat_high = 0.25 + 1.0 / lo_slope;
        -> start_request;
    endtask

    // Stop them and return the pins to 0 V
    task automatic stop();
        -> stop_request;
        #0;
    endtask

    initial forever begin
        @(start_request);
        fork
            step_tones();
            step_lo();
            @(stop_request);
        join_any
        disable fork;
        rfin = 0.0;
        lop = 0.0;
        lon = 0.0;
    end

    // Step the tones, rotating each phasor by one step
    // The rotation replaces a call to $cos at every step, and its rounding drifts
    // the amplitude by about 1e-16 a step.
    task automatic step_tones();
        forever begin
            rfin = amplitude[0] * tone_cos[0] + amplitude[1] * tone_cos[1];
            next_cos[0] = tone_cos[0] * step_cos[0] - tone_sin[0] * step_sin[0];
            tone_sin[0] = tone_sin[0] * step_cos[0] + tone_cos[0] * step_sin[0];
            tone_cos[0] = next_cos[0];
            if (amplitude[1] != 0.0) begin
                next_cos[0] = tone_cos[1] * step_cos[1] - tone_sin[1] * step_sin[1];
                tone_sin[1] = tone_sin[1] * step_cos[1] + tone_cos[1] * step_sin[1];
                tone_cos[1] = next_cos[0];
            end
            #(STEP_PS);
        end
    endtask

    // Step the trapezoid LO, LOP high around the peaks of cos(2 pi f_lo t)
    // Each flat part is passed in one wait and only the edges are stepped.
    task automatic step_lo();
        real phase;
        real distance;
        real next_edge;
        forever begin
            phase = f_lo * $realtime * SECONDS_PER_TICK;
            phase -= $floor(phase);
            distance = phase > 0.5 ? phase - 0.5 : 0.5 - phase;
            if (distance >= lo_flat_high) begin
                lop = lo_amp;
                lon = -lo_amp;
                next_edge = phase < 0.5 ? lo_flat_low : 1.0 + lo_flat_low;
            end else if (distance <= lo_flat_low) begin
                lop = -lo_amp;
                lon = lo_amp;
                next_edge = 1.0 - lo_flat_high;
            end else begin
                lop = lo_amp * (distance - 0.25) * lo_slope;
                lon = -lop;
                next_edge = phase;
            end
            #(lo_wait(next_edge - phase));
        end
    endtask

    // Ticks to the first step at or after a phase advance, at least one step
    function automatic longint lo_wait(input real cycles);
        longint ticks;
        ticks = longint'($ceil(cycles / (f_lo * SECONDS_PER_TICK)));
        return ticks > STEP_PS ? ticks : STEP_PS;
    endfunction

endmodule

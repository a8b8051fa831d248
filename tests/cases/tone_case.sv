// Tone meter test case

`timescale 1ps / 1ps

module tone_case;

    localparam real PI = 3.14159265358979323846;

    real frequency_hz = 10e6;
    real amplitude_v = 1.0;
    real phase_deg = 0.0;
    real second_hz = 0.0;
    real second_v = 0.0;
    real offset_v = 0.0;
    real step_s = 10e-12;
    real jitter_s = 0.0;
    real drive_stop_s = 1.0;
    real measure_hz;
    real start_s = 50e-9;
    real stop_s = 150e-9;
    real signal = 0.0;
    real amplitude;
    real phase;

    tone_meter #(.MIN_SAMPLES(100)) meter (.signal(signal));

    // Take an optional plusarg, refusing a value that is not a number
    task automatic number(input string name, inout real value);
        string text;
        string rest;
        if ($value$plusargs({name, "=%s"}, text))
            if ($sscanf(text, "%g%s", value, rest) != 1)
                $fatal(1, "tone_case: +%s=%s is not a number", name, text);
    endtask

    // Drive the signal until drive_stop_s, in steps that alternate step_s +- jitter_s
    initial begin
        real t;
        real sign;
        sign = 1.0;
        #1;
        forever begin
            t = $realtime * 1e-12;
            if (t < drive_stop_s)
                signal = offset_v + amplitude_v * $cos(2.0 * PI * frequency_hz * t + phase_deg * PI / 180.0)
                         + second_v * $cos(2.0 * PI * second_hz * t);
            #((step_s + sign * jitter_s) * 1e12);
            sign = -sign;
        end
    end

    initial begin
        number("frequency_hz", frequency_hz);
        number("amplitude_v", amplitude_v);
        number("phase_deg", phase_deg);
        number("second_hz", second_hz);
        number("second_v", second_v);
        number("offset_v", offset_v);
        number("step_s", step_s);
        number("jitter_s", jitter_s);
        number("drive_stop_s", drive_stop_s);
        number("start_s", start_s);
        number("stop_s", stop_s);
        measure_hz = frequency_hz;
        number("measure_hz", measure_hz);

        meter.measure(measure_hz, start_s, stop_s, amplitude, phase);
        $display("amplitude = %.9g", amplitude);
        $display("phase_deg = %.6f", phase * 180.0 / PI);
        $finish;
    end

endmodule

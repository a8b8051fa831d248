// Checks shared by the model benches
// Included inside a bench module that declares checks, failures, model, state,
// idd, meter, F_IF, WINDOW_PS, RF_AMPLITUDE_V and SECONDS_PER_TICK.

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t ps: %s", $time, message);
        end
    endtask

    // Check the power state and the supply current
    task automatic check_power(input logic [1:0] expected, input string where);
        real expected_idd;
        case (expected)
            model.STATE_OFF:    expected_idd = model.i_off_a[0];
            model.STATE_WAKING: expected_idd = model.i_wake_a[0];
            default:            expected_idd = model.i_ready_a[0];
        endcase
        check(state === expected, $sformatf("%s: power state %b, expected %b", where, state, expected));
        check(idd == expected_idd, $sformatf("%s: idd %g A, expected %g A", where, idd, expected_idd));
    endtask

    // Measure the IF over one window and give the gain in dB
    task automatic gain_over(input longint start_ps, output real gain_db);
        real amplitude;
        real phase;
        meter.measure(F_IF, start_ps * SECONDS_PER_TICK, (start_ps + WINDOW_PS) * SECONDS_PER_TICK,
                      amplitude, phase);
        gain_db = 20.0 * $log10(amplitude / RF_AMPLITUDE_V);
    endtask

// Model transfer sweep

`timescale 1ns / 1ps

// Converts one pixel in full rows, its photodiode stepped from dark down past the last code, and prints each
// row's photodiode level and codes. With +photodiode=V it converts that one level instead, for the comparison
// with the transistors, in window mode where +win_signal and +win_reset are given. With +other_signal,
// +other_reset and +other_length it also prints the codes that the model's equations give for windows of another
// length opening at those codes, first checking that the same equations give the row's own codes. Photodiode levels
// are referred to the line at V_START.
module model_sweep_tb;

    localparam real PERIOD = 200e-9;
    localparam real V_START = 0.45;
    localparam real LSB = 0.300 / 512;

    model_tester tester ();

    real dark, bottom, level, step, given, signal_crossing, reset_crossing;
    int  points, signal_window, reset_window, other_signal, other_reset, other_length;
    int  check_signal, check_reset, other_signal_code, other_reset_code;
    bit  seen, window;

    // Code of one conversion from the model's equations
    function automatic int equation_code(input real crossing, input int window_code, input int length);
        return tester.model.expected_code(V_START - window_code * LSB, crossing, window_code, length, tester.trim,
                                          PERIOD);
    endfunction

    initial begin
        #1;
        if (!$value$plusargs("points_per_code=%d", points))
            points = 8;
        tester.power_up();

        // Reset the pixel once for its dark level
        tester.run_row(0, 0, 0, 0, 0, seen);
        dark = tester.model.photodiode[0];
        $display("sweep: dark photodiode %.6f V, reset code %0d", dark, tester.reset_code);

        // Convert one given level, in window mode where windows are given
        if ($value$plusargs("photodiode=%f", given)) begin
            window = $value$plusargs("win_signal=%d", signal_window) && $value$plusargs("win_reset=%d", reset_window);
            tester.model.set_photodiode(0, given);
            tester.run_row(0, 0, window, signal_window, reset_window, seen);
            $display("point %.9f %0d %0d %0d %0d", given, tester.signal_code, tester.reset_code, $signed(tester.cds),
                     seen);

            // Convert the same pixel in the other windows
            if (window && $value$plusargs("other_signal=%d", other_signal)
                       && $value$plusargs("other_reset=%d", other_reset)
                       && $value$plusargs("other_length=%d", other_length)) begin
                signal_crossing = tester.model.crossing_level(given);
                reset_crossing = tester.model.crossing_level(tester.model.photodiode[0]);
                check_signal = equation_code(signal_crossing, signal_window, tester.WINDOW_LENGTH);
                check_reset = equation_code(reset_crossing, reset_window, tester.WINDOW_LENGTH);
                $display("check %0d %0d", check_signal, check_reset);
                other_signal_code = equation_code(signal_crossing, other_signal, other_length);
                other_reset_code = equation_code(reset_crossing, other_reset, other_length);
                $display("other %0d %0d %0d", other_signal_code, other_reset_code,
                         other_signal_code - other_reset_code);
            end
            $finish;
        end

        // Step from dark down to a crossing past the ramp's 512th period
        bottom = tester.model.photodiode_for(tester.model.ramp_after(V_START, 515 * PERIOD, tester.trim)
                                             - tester.model.line_drop * tester.model.column_position);
        step = (dark - bottom) / (515.0 * points);
        for (int index = 0; index <= 515 * points; index++) begin
            level = dark - index * step;
            tester.model.set_photodiode(0, level);
            tester.run_row(0, 0, 0, 0, 0, seen);
            $display("point %.9f %0d %0d %0d %0d", level, tester.signal_code, tester.reset_code, $signed(tester.cds),
                     seen);
        end
        $finish;
    end

endmodule

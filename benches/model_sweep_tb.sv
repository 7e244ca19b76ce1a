// Model transfer sweep

`timescale 1ns / 1ps

// Converts one pixel in full rows, its photodiode stepped from dark down past the last code, and prints each
// row's photodiode level and codes. With +photodiode=V it converts that one level instead, for the comparison
// with the transistors, in window mode where +win_signal and +win_reset are given. Photodiode levels are
// referred to the line at V_START.
module model_sweep_tb;

    localparam real PERIOD = 200e-9;
    localparam real V_START = 0.45;
    localparam real LSB = 0.300 / 512;

    model_tester tester ();

    real dark, bottom, level, step, given;
    int  points, signal_window, reset_window;
    bit  seen, window;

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

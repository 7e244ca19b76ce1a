// Production trim on the model

`timescale 1ns / 1ps

// Each trial starts after a wait with the macro idle, its ramp reset at V_START. The tester then runs a full row
// that resets a dark pixel with VRAMP at 0.22 V and converts its reset level from 0.45 V, and right after it one
// MODE = 1 conversion of the same pixel from VRAMP = 0.20 V. The difference of the two counts is 0.25 V over the
// ramp's step per count. The conversion from 0.45 V comes first because the pixel, once past its crossing,
// leaks while its column line sits low, about 3 mV over the rest of a full conversion at tt, and it then
// crosses near the end of its conversion. The conversion from 0.20 V runs the ramp below the discharge mirror's
// range (about 0.13 V) and saturates the ramp generator's drain-hold loop, which recovers during the next wait.
// The pixel reset sits 20 mV above the low start because a reset at 0.20 V leaves the pixel crossing 85 codes
// into the conversion on a slow part, and 85 + 427 codes is past the counter's 511. A binary search over TRIM,
// MSB first, keeps the last code whose difference is at least 427 (a count of 511 from 0.45 V reads as a slow
// slope), and a sixth measurement at the next code keeps whichever lies nearer 426.7. The slope of each code
// comes from +code_slope_N and +code_bend_N. With +sweep=1 the bench also scales every code's slope so that code
// 12 runs from 0.8 to 1.2 of the nominal slope, and prints the worst gain error after trim.
module trim_procedure_tb;

    localparam real V_START = 0.45;
    localparam real V_LOW_START = 0.20;
    localparam real V_RESET = 0.22;
    localparam real V_END = 0.15;
    localparam real NOMINAL_SLOPE = 2930.0;
    localparam real TARGET = 426.7;
    localparam int DEFAULT_CODE = 12;
    // Wait before each trial, for the drain-hold loop to recover from the trial before
    localparam int WAIT_PERIODS = 250;

    model_tester tester ();

    real slope_table [0:31];
    real bend_table [0:31];
    int  failures = 0;
    int  measurements = 0;

    // One trial: reset at 0.22 V and converted from 0.45 V, then MODE = 1 from 0.20 V
    task automatic measure_difference(input int code, output int difference);
        bit seen_high, seen_low;
        int high_count, low_count;
        tester.trim = 5'(code);
        repeat (WAIT_PERIODS) @(negedge tester.clk);
        tester.signal_level = V_START;
        tester.pixel_reset_level = V_RESET;
        tester.reset_conversion_level = V_START;
        tester.run_row(0, 0, 0, 0, 0, seen_high);
        high_count = tester.reset_code;
        tester.signal_level = V_LOW_START;
        tester.pixel_reset_level = V_START;
        tester.run_row(0, 1, 0, 0, 0, seen_low);
        low_count = tester.signal_code;
        tester.signal_level = V_START;
        difference = high_count == 511 ? 511 : high_count - low_count;
        measurements++;
        if (!seen_high || !seen_low || low_count == 511) begin
            failures++;
            $display("trim: code %0d failed (count from 0.20 V %0d, VALID %0d %0d)", code, low_count, seen_high,
                     seen_low);
        end
        if (tester.verbose)
            $display("trim: code %0d from 0.45 V %0d from 0.20 V %0d difference %0d", code, high_count, low_count,
                     difference);
    endtask

    // Binary search and the sixth step
    task automatic search(output int code, output int code_difference, output int next_difference);
        int trial, difference;
        code = 0;
        code_difference = -1;
        for (int step = 16; step >= 1; step /= 2) begin
            trial = code + step;
            measure_difference(trial, difference);
            if (difference >= 427) begin
                code = trial;
                code_difference = difference;
            end
        end
        if (code_difference < 0)
            measure_difference(code, code_difference);
        next_difference = -1;
        if (code < 31) begin
            measure_difference(code + 1, next_difference);
            if ($abs(next_difference - TARGET) < $abs(code_difference - TARGET)) begin
                code = code + 1;
                code_difference = next_difference;
            end
        end
    endtask

    // Gain error of the mean slope from 0.45 V to 0.15 V at a code
    function automatic real gain_error(input int code);
        real slope;
        slope = (V_START - V_END) / tester.model.time_to(V_START, V_END, code);
        return 100.0 * (NOMINAL_SLOPE / slope - 1.0);
    endfunction

    // Scale every code's slope from the table
    task automatic scale_slopes(input real factor);
        for (int code = 0; code < 32; code++)
            tester.model.set_code_slope(code, factor * slope_table[code], bend_table[code]);
    endtask

    int  code, code_difference, next_difference, sweep, worst_code;
    real error, worst, worst_factor, factor;

    initial begin
        #1;
        for (int code_index = 0; code_index < 32; code_index++) begin
            slope_table[code_index] = tester.model.code_slope[code_index];
            bend_table[code_index] = tester.model.code_bend[code_index];
        end
        tester.power_up();
        tester.verbose = 1;

        // Search at the given slopes
        search(code, code_difference, next_difference);
        $display("trim_code = %0d", code);
        $display("d_code_diff = %0d", code_difference);
        $display("d_next_diff = %0d", next_difference);
        $display("model_gain_error_pct = %.4f", gain_error(code));

        // Sweep the untrimmed slope
        if ($value$plusargs("sweep=%d", sweep) && sweep) begin
            tester.verbose = 0;
            worst = 0.0;
            for (int step = 0; step <= 40; step++) begin
                factor = 0.80 + 0.01 * step;
                scale_slopes(factor * NOMINAL_SLOPE / slope_table[DEFAULT_CODE]);
                search(code, code_difference, next_difference);
                error = gain_error(code);
                $display("trim: untrimmed slope %.2f of nominal, code %0d, difference %0d, gain error %.3f %%",
                         factor, code, code_difference, error);
                if ($abs(error) > $abs(worst)) begin
                    worst = error;
                    worst_factor = factor;
                    worst_code = code;
                end
            end
            scale_slopes(1.0);
            $display("trim: worst at %.2f of the nominal slope, code %0d", worst_factor, worst_code);
            $display("swept_gain_error_worst_pct = %.4f", worst);
        end
        $display("trim: %0d measurements", measurements);
        $display("trim_failures = %0d", failures);
        $finish;
    end

endmodule

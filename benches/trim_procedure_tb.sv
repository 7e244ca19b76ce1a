// Production trim on the model

`timescale 1ns / 1ps

// The tester resets a dark pixel with VRAMP at 0.22 V and converts its reset level from 0.20 V, then converts the
// same pixel once in MODE = 1 from VRAMP = 0.45 V. The difference of the two counts is 0.25 V over the ramp's
// step per count. The pixel reset sits 20 mV above the first start because a reset at 0.20 V leaves the pixel
// crossing 85 codes into the conversion on a slow part, and 85 + 427 codes is past the counter's 511. A binary search over TRIM, MSB first, keeps the last code whose difference is at least 427
// (a signal count of 511 reads as a slow slope), and a sixth measurement at the next code keeps whichever lies
// nearer 426.7. The slope of each code comes from +code_slope_N and +code_bend_N. With +sweep=1 the bench also
// scales every code's slope so that code 12 runs from 0.8 to 1.2 of the nominal slope, and prints the worst gain
// error after trim.
module trim_procedure_tb;

    localparam real V_START = 0.45;
    localparam real V_LOW_START = 0.20;
    localparam real RESET_LIFT = 0.02;
    localparam real V_END = 0.15;
    localparam real NOMINAL_SLOPE = 2930.0;
    localparam real TARGET = 426.7;
    localparam int DEFAULT_CODE = 12;

    model_tester tester ();

    real slope_table [0:31];
    real bend_table [0:31];
    int  failures = 0;
    int  measurements = 0;

    // One trial: reset at 0.22 V, reset conversion from 0.20 V, then MODE = 1 from 0.45 V
    task automatic measure_difference(input int code, output int difference);
        bit seen_reset, seen_signal;
        int reset_count, signal_count;
        tester.trim = 5'(code);
        tester.base_level = V_LOW_START;
        tester.reset_lift = RESET_LIFT;
        tester.run_row(0, 0, 0, 0, 0, seen_reset);
        reset_count = tester.reset_code;
        tester.base_level = V_START;
        tester.reset_lift = 0.0;
        tester.run_row(0, 1, 0, 0, 0, seen_signal);
        signal_count = tester.signal_code;
        difference = signal_count == 511 ? 511 : signal_count - reset_count;
        measurements++;
        if (!seen_reset || !seen_signal || reset_count == 511) begin
            failures++;
            $display("trim: code %0d failed (reset count %0d, VALID %0d %0d)", code, reset_count, seen_reset,
                     seen_signal);
        end
        if (tester.verbose)
            $display("trim: code %0d reset %0d signal %0d difference %0d", code, reset_count, signal_count,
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

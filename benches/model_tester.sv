// Tester around the model

`timescale 1ns / 1ps

// The clock, the pins and the tester's VRAMP around one model, for the model's benches. The tester drives
// VRAMP by the sequencer's phase, as it knows the row's timing: signal_level less the signal window at the
// row's first ramp reset, pixel_reset_level through the pixel reset, reset_conversion_level less the reset
// window at the third ramp reset, and V_START while no row runs. All three are V_START in use. The trim
// moves the pixel reset to 0.22 V and runs its MODE = 1 conversion from signal_level = 0.20 V.
module model_tester;

    localparam real PERIOD = 200e-9;
    localparam real V_START = 0.45;
    localparam real LSB = 0.300 / 512;
    localparam int WINDOW_LENGTH = 18;
    localparam int FULL_LENGTH = 514;
    localparam int MISS = 511;

    logic       clk = 1'b0, rst_n, start = 1'b0, mode = 1'b0, win_en = 1'b0;
    logic [3:0] row = '0;
    logic [4:0] trim = 5'd12;
    logic [8:0] win_signal = '0, win_reset = '0;
    logic [9:0] cds;
    logic [8:0] signal_code, reset_code;
    logic       valid;

    nyacol_model model (
        .clk, .rst_n, .start, .row, .trim, .mode, .win_en, .win_signal, .win_reset,
        .cds, .signal_code, .reset_code, .valid
    );

    always #100 clk = ~clk;

    // Print each step of a bench
    bit verbose = 1'b0;

    // Drive VRAMP by phase
    real signal_level = V_START;
    real pixel_reset_level = V_START;
    real reset_conversion_level = V_START;
    always @(model.logic_top.sequencer.phase)
        case (model.logic_top.sequencer.phase)
            model.logic_top.sequencer.SELECT:
                model.drive_vramp(signal_level - (win_en ? win_signal : 0) * LSB);
            model.logic_top.sequencer.RUN_RESET:
                model.drive_vramp(pixel_reset_level);
            model.logic_top.sequencer.LEVEL_RESET:
                model.drive_vramp(reset_conversion_level - (win_en ? win_reset : 0) * LSB);
            model.logic_top.sequencer.IDLE:
                model.drive_vramp(V_START);
            default: ;
        endcase

    // Count the running row's faults of select and its pixel resets
    int expected_row = -1;
    int select_faults = 0;
    int pixel_resets = 0;
    always @(posedge clk)
        if ((expected_row >= 0 && model.select != 16'd0 && model.select != (16'd1 << expected_row))
            || (expected_row < 0 && model.select != 16'd0)) begin
            select_faults++;
            $display("tester: select %b while row %0d runs", model.select, expected_row);
        end
    always @(posedge model.row_reset)
        pixel_resets++;

    // Power up in reset
    task automatic power_up();
        #10 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // Start one row on a falling clock edge
    task automatic start_row(input int row_index, input bit one_conversion, input bit window, input int signal_window,
                             input int reset_window);
        @(negedge clk);
        row = 4'(row_index);
        mode = one_conversion;
        win_en = window;
        win_signal = 9'(signal_window);
        win_reset = 9'(reset_window);
        expected_row = row_index;
        pixel_resets = 0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // Wait for VALID; a row without it in 1200 periods returns 0
    task automatic wait_valid(output bit seen);
        int cycles;
        cycles = 0;
        while (!valid && cycles < 1200) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        seen = valid;
    endtask

    // Let the row's CDS periods end before no line may be selected
    task automatic finish_row();
        repeat (3) @(negedge clk);
        expected_row = -1;
    endtask

    // Run one row; seen says whether VALID came
    task automatic run_row(input int row_index, input bit one_conversion, input bit window, input int signal_window,
                           input int reset_window, output bit seen);
        start_row(row_index, one_conversion, window, signal_window, reset_window);
        wait_valid(seen);
        finish_row();
    endtask

    // Photodiode level whose comparator edge comes a given number of periods into a conversion
    function automatic real photodiode_for_edge(input real start_level, input real periods);
        real ramp;
        ramp = model.ramp_after(start_level, periods * PERIOD - model.comparator_delay, trim);
        return model.photodiode_for(ramp - model.line_drop * model.column_position);
    endfunction

endmodule

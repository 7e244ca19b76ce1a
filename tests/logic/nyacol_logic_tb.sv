// nyacol logic cases

`timescale 1ns / 1ps

module nyacol_logic_tb;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, mode = 1'b0, win_en = 1'b0, comparator = 1'b0;
    logic [3:0]  row = 4'd5;
    logic [8:0]  win_signal = '0, win_reset = '0;
    logic [15:0] select;
    logic        row_reset, ramp_reset, ramp_hold, valid;
    logic [9:0]  cds;
    logic [8:0]  signal_code, reset_code;
    int          failures = 0;

    nyacol_logic dut (
        .clk, .rst_n, .start, .row, .mode, .win_en, .win_signal, .win_reset, .comparator,
        .select, .row_reset, .ramp_reset, .ramp_hold, .cds, .signal_code, .reset_code, .valid
    );

    always #100 clk = ~clk;

    // Trip the comparator at a given count of each conversion; -1 never trips, -2 is high from the start
    int signal_trip, reset_trip;
    always @(posedge clk) begin
        if (dut.sequencer.phase == dut.sequencer.SIGNAL_CONVERT)
            comparator <= signal_trip == -2 || (signal_trip >= 0 && dut.sequencer.count >= 9'(signal_trip));
        else if (dut.sequencer.phase == dut.sequencer.RESET_CONVERT)
            comparator <= reset_trip == -2 || (reset_trip >= 0 && dut.sequencer.count >= 9'(reset_trip));
        else if (dut.sequencer.phase == dut.sequencer.LEVEL_RESET)
            comparator <= reset_trip == -2;
        else if (dut.sequencer.phase == dut.sequencer.SELECT)
            comparator <= signal_trip == -2;
        else
            comparator <= 1'b0;
    end

    task automatic convert(input string name, input logic window, input int signal_at, input int reset_at,
                           input int want_signal, input int want_reset, input int want_cds);
        signal_trip = signal_at;
        reset_trip = reset_at;
        win_en = window;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge valid);
        @(negedge clk);
        if (signal_code !== 9'(want_signal) || reset_code !== 9'(want_reset) || $signed(cds) !== want_cds) begin
            failures++;
            $display("logic bench: FAIL %s: signal %0d reset %0d cds %0d, wanted %0d %0d %0d", name, signal_code, reset_code,
                     $signed(cds), want_signal, want_reset, want_cds);
        end else
            $display("logic bench: pass %s", name);
        repeat (3) @(negedge clk);
    endtask

    initial begin
        // Check outputs after reset
        repeat (2) @(negedge clk);
        if ($isunknown({select, row_reset, ramp_reset, ramp_hold, cds, signal_code, reset_code, valid})) begin
            failures++;
            $display("logic bench: FAIL outputs unknown after reset");
        end
        rst_n = 1'b1;
        win_signal = 9'd280;
        win_reset = 9'd30;

        // Window mode: the latched code is the trip count plus the synchroniser's latency
        convert("window, both cross", 1'b1, 286, 36, 289, 39, 250);
        convert("window, signal misses", 1'b1, -1, 36, 511, 39, 511);
        convert("window, neither crosses", 1'b1, -1, -1, 511, 511, 511);
        convert("window, signal high at start", 1'b1, -2, 36, 511, 39, 511);
        convert("window, reset misses", 1'b1, 286, -1, 289, 511, -222);
        convert("full, mid-scale", 1'b0, 300, 40, 303, 43, 260);

        $display("logic bench: %0d failures", failures);
        $finish;
    end

endmodule

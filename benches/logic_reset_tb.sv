// Logic reset test

`timescale 1ns / 1ps

module logic_reset_tb;

    logic        clk = 1'b0, rst_n, start, mode, win_en, comparator;
    logic [3:0]  row;
    logic [8:0]  win_signal, win_reset;
    logic [15:0] select;
    logic        row_reset, ramp_reset, ramp_hold, valid;
    logic [9:0]  cds;
    logic [8:0]  signal_code, reset_code;
    int          unknowns = 0;

    nyacol_logic dut (
        .clk, .rst_n, .start, .row, .mode, .win_en, .win_signal, .win_reset, .comparator,
        .select, .row_reset, .ramp_reset, .ramp_hold, .cds, .signal_code, .reset_code, .valid
    );

    // Count unknown output bits
    task automatic check(input string when);
        logic [47:0] outputs;
        int count;
        outputs = {select, row_reset, ramp_reset, ramp_hold, cds, signal_code, reset_code, valid};
        count = 0;
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index]))
                count++;
        if (count > 0)
            $display("logic reset: %0d unknown output bits %s: %b", count, when, outputs);
        unknowns += count;
    endtask

    initial begin
        // Assert reset with every other input unknown and no clock
        // RST_N starts unknown, as at power-up, so that asserting it is an edge.
        #10 rst_n = 1'b0;
        #40 check("in reset before any clock");

        // Clock in reset, inputs still unknown
        repeat (4) begin
            #100 clk = 1'b1;
            #100 clk = 1'b0;
        end
        check("in reset after four clocks");

        // Drive the inputs idle and release reset
        {start, mode, win_en, comparator, row, win_signal, win_reset} = '0;
        #50 rst_n = 1'b1;
        repeat (20) begin
            #50 clk = 1'b1;
            #100 clk = 1'b0;
            #50 check("after reset");
        end
        $display("logic reset: %0d checks of 48 output bits", 22);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

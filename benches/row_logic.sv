// Row bench logic shell

`timescale 1ns / 1ps

// d_cosim needs one input vector and one output vector; the first node of each list is the top bit.
// Keep each vector at 32 bits or fewer: a wider port stalls the Icarus co-simulation at its first change.
module row_logic (
    input  logic [27:0] from_bench,
    output logic [18:0] to_analog
);

    logic       clk, rst_n, start, mode, win_en, comparator;
    logic [3:0] row;
    logic [8:0] win_signal, win_reset;
    assign {clk, rst_n, start, row, mode, win_en, win_signal, win_reset, comparator} = from_bench;

    logic [15:0] select;
    logic        row_reset, ramp_reset, ramp_hold, valid;
    logic [9:0]  cds;
    logic [8:0]  signal_code, reset_code;

    nyacol_logic logic_top (
        .clk, .rst_n, .start, .row, .mode, .win_en, .win_signal, .win_reset, .comparator,
        .select, .row_reset, .ramp_reset, .ramp_hold,
        .cds, .signal_code, .reset_code, .valid
    );

    assign to_analog = {select, row_reset, ramp_reset, ramp_hold};

    // Report each row's codes for the bench script
    always @(posedge clk)
        if (valid)
            $display("row_logic: at %0d ns signal %0d reset %0d cds %0d", $time, signal_code, reset_code,
                     $signed(cds));

endmodule

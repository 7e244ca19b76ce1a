// nyacol logic top

`timescale 1ns / 1ps

module nyacol_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  row,
    input  logic        mode,
    input  logic        win_en,
    input  logic [8:0]  win_signal,
    input  logic [8:0]  win_reset,
    input  logic        comparator,
    output logic [15:0] select,
    output logic        row_reset,
    output logic        ramp_reset,
    output logic        ramp_hold,
    output logic [9:0]  cds,
    output logic [8:0]  signal_code,
    output logic [8:0]  reset_code,
    output logic        valid
);

    logic [8:0]  count;
    logic        converting, signal_phase, cds_strobe;

    nyacol_ctrl sequencer (
        .clk, .rst_n, .start, .row, .mode, .win_en, .win_signal, .win_reset,
        .select, .row_reset, .ramp_reset, .ramp_hold,
        .count, .converting, .signal_phase, .cds_strobe
    );

    column_digital column (
        .clk, .rst_n, .comparator, .count, .converting, .signal_phase, .cds_strobe,
        .signal_code, .reset_code, .cds, .valid
    );

endmodule

// nyacol column logic

`timescale 1ns / 1ps

module column_digital (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comparator,
    input  logic [8:0] count,
    input  logic       converting,
    input  logic       signal_phase,
    input  logic       cds_strobe,
    output logic [8:0] signal_code,
    output logic [8:0] reset_code,
    output logic [9:0] cds,
    output logic       valid
);

    // Synchronise the comparator
    logic sync_first, sync_second, sync_last;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
            sync_last <= 1'b0;
        end else begin
            sync_first <= comparator;
            sync_second <= sync_first;
            sync_last <= converting ? sync_second : 1'b1;
        end
    end

    // Only a rising edge inside the conversion counts, so a pixel that was already past
    // its crossing when the window opened reads as a miss, never as the first code.
    logic crossing;
    assign crossing = converting && sync_second && !sync_last;

    // Clear at each row's first conversion
    logic signal_phase_before;
    logic row_begins;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            signal_phase_before <= 1'b0;
        else
            signal_phase_before <= signal_phase;
    assign row_begins = signal_phase && !signal_phase_before;

    // Latch the counts
    logic signal_seen, reset_seen;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            signal_code <= 9'd511;
            reset_code <= 9'd511;
            signal_seen <= 1'b0;
            reset_seen <= 1'b0;
        end else if (row_begins) begin
            signal_code <= 9'd511;
            reset_code <= 9'd511;
            signal_seen <= 1'b0;
            reset_seen <= 1'b0;
        end else if (crossing && signal_phase && !signal_seen) begin
            signal_code <= count;
            signal_seen <= 1'b1;
        end else if (crossing && !signal_phase && !reset_seen) begin
            reset_code <= count;
            reset_seen <= 1'b1;
        end
    end

    // Subtract, signal minus reset
    // A signal conversion with no crossing is brighter than full scale, whatever the reset
    // count says, so it reads as full scale rather than as a difference of two misses.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cds <= '0;
            valid <= 1'b0;
        end else begin
            valid <= cds_strobe;
            if (cds_strobe)
                cds <= signal_seen ? {1'b0, signal_code} - {1'b0, reset_code} : 10'd511;
        end
    end

endmodule

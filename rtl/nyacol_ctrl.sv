// nyacol row sequencer

`timescale 1ns / 1ps

module nyacol_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  row,
    input  logic        mode,
    input  logic        win_en,
    input  logic [8:0]  win_signal,
    input  logic [8:0]  win_reset,
    output logic [15:0] select,
    output logic        row_reset,
    output logic        ramp_reset,
    output logic        ramp_hold,
    output logic [8:0]  count,
    output logic        converting,
    output logic        signal_phase,
    output logic        cds_strobe
);

    // Phase lengths in clock periods
    localparam int SELECT_LENGTH = 10;
    localparam int RESET_RAMP_LENGTH = 10;
    localparam int SETTLE_RUN_LENGTH = 32;
    localparam int PIXEL_RESET_LENGTH = 15;
    localparam int PIXEL_SETTLE_LENGTH = 10;
    localparam int CDS_LENGTH = 2;

    // The synchroniser adds two periods, so each conversion runs two periods past its window.
    localparam int SYNC_LATENCY = 2;
    localparam int FULL_LENGTH = 512 + SYNC_LATENCY;
    localparam int WINDOW_LENGTH = 16 + SYNC_LATENCY;

    typedef enum logic [3:0] {
        IDLE,
        SELECT,
        SIGNAL_CONVERT,
        RUN_RESET,
        RUN_TO_LEVEL,
        PIXEL_RESET,
        PIXEL_SETTLE,
        LEVEL_RESET,
        RESET_CONVERT,
        CDS
    } phase_t;

    phase_t     phase;
    logic [9:0] timer;
    logic [3:0] active_row;
    logic       active_mode;
    logic       active_window;
    logic [8:0] active_reset_window;

    logic [9:0] convert_length;
    assign convert_length = active_window ? 10'(WINDOW_LENGTH) : 10'(FULL_LENGTH);

    // Sequence one row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            active_row <= '0;
            active_mode <= 1'b0;
            active_window <= 1'b0;
            active_reset_window <= '0;
            count <= '0;
        end else begin
            timer <= timer + 10'd1;
            if (count != 9'd511)
                count <= count + 9'd1;
            case (phase)
                IDLE: begin
                    timer <= '0;
                    if (start) begin
                        phase <= SELECT;
                        active_row <= row;
                        active_mode <= mode;
                        active_window <= win_en;
                        active_reset_window <= win_reset;
                    end
                end
                SELECT:
                    if (timer == 10'(SELECT_LENGTH - 1)) begin
                        phase <= SIGNAL_CONVERT;
                        timer <= '0;
                        count <= active_window ? win_signal : 9'd0;
                    end
                SIGNAL_CONVERT:
                    if (timer == convert_length - 10'd1) begin
                        if (active_mode)
                            phase <= CDS;
                        else
                            phase <= RUN_RESET;
                        timer <= '0;
                    end
                RUN_RESET:
                    if (timer == 10'(RESET_RAMP_LENGTH - 1)) begin
                        phase <= RUN_TO_LEVEL;
                        timer <= '0;
                    end
                RUN_TO_LEVEL:
                    if (timer == 10'(SETTLE_RUN_LENGTH - 1)) begin
                        phase <= PIXEL_RESET;
                        timer <= '0;
                    end
                PIXEL_RESET:
                    if (timer == 10'(PIXEL_RESET_LENGTH - 1)) begin
                        phase <= PIXEL_SETTLE;
                        timer <= '0;
                    end
                PIXEL_SETTLE:
                    if (timer == 10'(PIXEL_SETTLE_LENGTH - 1)) begin
                        phase <= LEVEL_RESET;
                        timer <= '0;
                    end
                LEVEL_RESET:
                    if (timer == 10'(RESET_RAMP_LENGTH - 1)) begin
                        phase <= RESET_CONVERT;
                        timer <= '0;
                        count <= active_window ? active_reset_window : 9'd0;
                    end
                RESET_CONVERT:
                    if (timer == convert_length - 10'd1) begin
                        phase <= CDS;
                        timer <= '0;
                    end
                CDS:
                    if (timer == 10'(CDS_LENGTH - 1)) begin
                        phase <= IDLE;
                        timer <= '0;
                    end
                default:
                    phase <= IDLE;
            endcase
        end
    end

    // Decode row and ramp controls
    logic selected;
    assign selected = phase != IDLE;
    assign select = selected ? (16'd1 << active_row) : 16'd0;
    assign row_reset = phase == PIXEL_RESET;
    // Reset the ramp, not hold it, while no row runs. A conversion from a low start runs the ramp below the
    // discharge mirror's range and saturates its drain-hold loop, which recovers only with the ramp in range.
    assign ramp_reset = phase == IDLE || phase == SELECT || phase == RUN_RESET || phase == LEVEL_RESET;
    assign ramp_hold = phase == PIXEL_RESET || phase == PIXEL_SETTLE || phase == CDS;
    assign converting = phase == SIGNAL_CONVERT || phase == RESET_CONVERT;
    assign signal_phase = phase == SIGNAL_CONVERT;
    assign cds_strobe = phase == CDS && timer == 10'd0;

endmodule

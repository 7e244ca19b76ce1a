// nyacol real-number model

`timescale 1ns / 1ps

// The macro as its equations, around the product logic. The ramp follows dV_R/dt = -S(V_R) from the level that
// VRAMP set at its last ramp reset, with S(V) = S0 + S1 (V_START - V) at the TRIM code. The selected pixel's line
// at column position x is V_R - D x. Its crossing level is V_X(V_PD) = a0 + a1 V_PD + a2 V_PD^2, with V_PD
// referred to the line at V_START. A pixel reset leaves V_X at the line's held level plus the reset residue R.
// The comparator rises t_comp after the line passes V_X. The logic's two-flop synchroniser adds two periods, so
// a conversion started at count w stores w + floor((t_X + t_D) / T) with t_D = t_comp + 2 T.
//
// Every parameter has the plan's nominal value until configure() reads a +name=value argument, so each bench
// passes the block runs of its own corner.
module nyacol_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] row,
    input  logic [4:0] trim,
    input  logic       mode,
    input  logic       win_en,
    input  logic [8:0] win_signal,
    input  logic [8:0] win_reset,
    output logic [9:0] cds,
    output logic [8:0] signal_code,
    output logic [8:0] reset_code,
    output logic       valid
);

    // Fixed levels
    localparam real V_START = 0.45;
    localparam real LSB = 0.300 / 512;
    localparam real V_RESET_LEVEL = V_START - 32 * LSB;
    localparam real V_TRIM_RESET_LEVEL = 0.22 - 32 * LSB;
    localparam int DEFAULT_CODE = 12;
    localparam int DAC_FIXED_UNITS = 56;

    // Parameters from the block runs
    real ramp_slope = 2930.0;             // S0 at code 12, V/s
    real ramp_bend = 0.0;                 // S1, 1/s
    real code_slope [0:31];               // S0 for each TRIM code, V/s
    real code_bend [0:31];                // S1 for each TRIM code, 1/s
    real line_drop = 0.0;                 // D, near end minus far end, V
    real column_position = 0.0;           // x, 0 at the buffer, 1 at the far end
    real crossing_a0 = -0.33;             // V_X fit, V
    real crossing_a1 = 1.0;
    real crossing_a2 = 0.0;               // 1/V
    real reset_residue = 0.0;             // R after a reset at V_RESET_LEVEL, V
    real reset_residue_trim = 0.0;        // R after a reset at V_TRIM_RESET_LEVEL, V
    real comparator_delay = 50e-9;        // t_comp, s

    // Pins and pixels of the analog side
    real vramp = V_START;
    real photodiode [0:15];

    // Logic
    logic        comparator = 1'b0;
    logic [15:0] select;
    logic        row_reset, ramp_reset, ramp_hold;

    nyacol_logic logic_top (
        .clk, .rst_n, .start, .row, .mode, .win_en, .win_signal, .win_reset, .comparator,
        .select, .row_reset, .ramp_reset, .ramp_hold,
        .cds, .signal_code, .reset_code, .valid
    );

    // Read the parameters
    function automatic real plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    task automatic configure();
        ramp_slope = plusarg("ramp_slope", ramp_slope);
        ramp_bend = plusarg("ramp_bend", ramp_bend);
        line_drop = plusarg("line_drop", line_drop);
        column_position = plusarg("column_position", column_position);
        crossing_a0 = plusarg("crossing_a0", crossing_a0);
        crossing_a1 = plusarg("crossing_a1", crossing_a1);
        crossing_a2 = plusarg("crossing_a2", crossing_a2);
        reset_residue = plusarg("reset_residue", reset_residue);
        reset_residue_trim = plusarg("reset_residue_trim", reset_residue);
        comparator_delay = plusarg("comparator_delay", comparator_delay);

        // Scale the DAC's nominal steps from code 12 unless each code is given
        for (int code = 0; code < 32; code++) begin
            code_slope[code] = plusarg($sformatf("code_slope_%0d", code),
                                       ramp_slope * (DAC_FIXED_UNITS + code) / (DAC_FIXED_UNITS + DEFAULT_CODE));
            code_bend[code] = plusarg($sformatf("code_bend_%0d", code), ramp_bend);
        end
    endtask

    // Set one code's slope, for benches that sweep the ramp
    task automatic set_code_slope(input int code, input real slope, input real bend);
        code_slope[code] = slope;
        code_bend[code] = bend;
        update();
    endtask

    // Crossing level and its inverse
    function automatic real crossing_level(input real v_pd);
        return crossing_a0 + crossing_a1 * v_pd + crossing_a2 * v_pd * v_pd;
    endfunction

    function automatic real photodiode_for(input real v_x);
        real discriminant;
        if (crossing_a2 == 0.0)
            return (v_x - crossing_a0) / crossing_a1;
        discriminant = crossing_a1 * crossing_a1 - 4.0 * crossing_a2 * (crossing_a0 - v_x);
        return (-crossing_a1 + (crossing_a1 > 0 ? 1.0 : -1.0) * $sqrt(discriminant)) / (2.0 * crossing_a2);
    endfunction

    // Reset residue, straight between the two measured reset levels
    function automatic real residue_at(input real level);
        return reset_residue + (reset_residue_trim - reset_residue) * (level - V_RESET_LEVEL)
               / (V_TRIM_RESET_LEVEL - V_RESET_LEVEL);
    endfunction

    // Ramp after running for time t from level v0, u = V_START - V, du/dt = S0 + S1 u
    function automatic real ramp_after(input real v0, input real t, input int code);
        real s0, s1, u0;
        s0 = code_slope[code];
        s1 = code_bend[code];
        u0 = V_START - v0;
        if (s1 * s1 * t * t < 1e-18)
            return V_START - (u0 + s0 * t + 0.5 * s1 * (s0 + s1 * u0) * t * t);
        return V_START - ((u0 + s0 / s1) * $exp(s1 * t) - s0 / s1);
    endfunction

    // Time for a running ramp to fall from v0 to target
    function automatic real time_to(input real v0, input real target, input int code);
        real s0, s1, u0, u1;
        s0 = code_slope[code];
        s1 = code_bend[code];
        u0 = V_START - v0;
        u1 = V_START - target;
        if (u1 <= u0)
            return 0.0;
        if (s1 * (u1 - u0) * (u1 - u0) < 1e-9 * s0 * (u1 - u0))
            return (u1 - u0) / (s0 + 0.5 * s1 * (u0 + u1));
        return $ln((u1 + s0 / s1) / (u0 + s0 / s1)) / s1;
    endfunction

    // Ramp state: level at the last change, and whether it runs
    real ramp_level = V_START;
    real ramp_since = 0.0;
    bit  ramp_running = 1'b0;

    function automatic real now();
        return $realtime * 1e-9;
    endfunction

    function automatic real ramp_now();
        if (ramp_running)
            return ramp_after(ramp_level, now() - ramp_since, trim);
        return ramp_level;
    endfunction

    function automatic int selected_pixel();
        for (int pixel = 0; pixel < 16; pixel++)
            if (select[pixel])
                return pixel;
        return -1;
    endfunction

    // Comparator edge, a transport delay that a later change cancels
    real armed_time = -1.0;
    logic armed_value;

    task automatic arm(input real delay, input logic value);
        armed_time = now() + delay;
        armed_value = value;
        fork
            begin
                #(delay * 1e9);
                if (armed_time >= 0.0 && $abs(now() - armed_time) < 2e-12) begin
                    comparator = armed_value;
                    armed_time = -1.0;
                end
            end
        join_none
    endtask

    // Follow a change of the ramp controls, the pins or a photodiode
    task automatic update();
        real level, line, crossing;
        int pixel;

        // Advance the ramp to now, then take the new control
        level = ramp_now();
        ramp_since = now();
        ramp_running = 1'b0;
        if (ramp_reset)
            level = vramp;
        else if (!ramp_hold)
            ramp_running = 1'b1;
        ramp_level = level;

        // Decide the comparator
        // With no row selected the column line sits at VDD and the comparator is low.
        pixel = selected_pixel();
        if (pixel < 0) begin
            arm(comparator_delay, 1'b0);
            return;
        end
        line = level - line_drop * column_position;
        crossing = crossing_level(photodiode[pixel]);
        if (line <= crossing)
            arm(comparator_delay, 1'b1);
        else if (ramp_running)
            arm(time_to(level, crossing + line_drop * column_position, trim) + comparator_delay, 1'b1);
        else
            arm(comparator_delay, 1'b0);
    endtask

    // Reset the selected pixel as rr ends
    // M_AMP runs diode-connected at I_LOAD with its source on the held line, so V_X lands on that level plus R.
    always @(negedge row_reset) begin : pixel_reset
        real line;
        int pixel;
        pixel = selected_pixel();
        if (pixel >= 0) begin
            line = ramp_now() - line_drop * column_position;
            photodiode[pixel] = photodiode_for(line + residue_at(line));
        end
        update();
    end

    always @(ramp_reset, ramp_hold, select, trim)
        update();

    // Analog inputs from the bench
    task automatic drive_vramp(input real level);
        vramp = level;
        update();
    endtask

    task automatic set_photodiode(input int pixel, input real level);
        photodiode[pixel] = level;
        update();
    endtask

    task automatic expose(input int pixel, input real drop);
        photodiode[pixel] = photodiode[pixel] - drop;
        update();
    endtask

    // Expected code of a conversion, from the equations
    // Counts as the column logic latches them: w + k + 1 for an edge in the k-th period, a miss outside.
    function automatic int expected_code(input real start_level, input real crossing, input int window,
                                         input int length, input int code, input real period);
        real t_edge;
        int edges;
        if (start_level - line_drop * column_position <= crossing)
            return 511;
        t_edge = time_to(start_level, crossing + line_drop * column_position, code) + comparator_delay;
        edges = $rtoi($ceil(t_edge / period - 1e-9));
        if (edges < 1 || edges > length - 2)
            return 511;
        return (window + edges + 1 > 511) ? 511 : window + edges + 1;
    endfunction

    // Reference crossing of a pixel after a reset at a held ramp level
    function automatic real crossing_after_reset(input real held_ramp);
        real line;
        line = held_ramp - line_drop * column_position;
        return line + residue_at(line);
    endfunction

    // Start every photodiode dark
    initial begin
        configure();
        for (int pixel = 0; pixel < 16; pixel++)
            photodiode[pixel] = photodiode_for(V_RESET_LEVEL);
    end

endmodule

// Logic bench around the model

`timescale 1ns / 1ps

// Every case is checked against the model's equations, and each edge case also against the code that its
// comparator edge must give: an edge in the k-th period of a conversion from count w latches w + k + 1.
module logic_tb;

    localparam real PERIOD = 200e-9;
    localparam real V_START = 0.45;
    localparam real LSB = 0.300 / 512;
    localparam int MISS = 511;

    model_tester tester ();

    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        $display("logic: FAIL %s", what);
    endtask

    task automatic expect_equal(input string what, input int seen, input int wanted);
        checks++;
        if (seen != wanted)
            fail($sformatf("%s: %0d, expected %0d", what, seen, wanted));
    endtask

    // Run a row and check that VALID came
    task automatic row_run(input int row_index, input bit one_conversion, input bit window, input int signal_window,
                           input int reset_window);
        bit seen;
        tester.run_row(row_index, one_conversion, window, signal_window, reset_window, seen);
        expect_equal($sformatf("row %0d VALID", row_index), seen, 1);
    endtask

    // Check a normal row's codes against the equations
    task automatic expect_row(input string name, input bit window, input int signal_window, input int reset_window,
                              input real signal_crossing);
        int length, signal_expected, reset_expected, cds_expected;
        real held;
        length = window ? tester.WINDOW_LENGTH : tester.FULL_LENGTH;
        signal_expected = tester.model.expected_code(tester.signal_level - (window ? signal_window : 0) * LSB,
                                                     signal_crossing, window ? signal_window : 0, length,
                                                     tester.trim, PERIOD);
        held = tester.model.ramp_after(tester.pixel_reset_level, 32 * PERIOD, tester.trim);
        reset_expected = tester.model.expected_code(tester.reset_conversion_level - (window ? reset_window : 0) * LSB,
                                                    tester.model.crossing_after_reset(held),
                                                    window ? reset_window : 0, length, tester.trim, PERIOD);
        cds_expected = signal_expected == MISS ? 511 : signal_expected - reset_expected;
        expect_equal({name, " signal"}, tester.signal_code, signal_expected);
        expect_equal({name, " reset"}, tester.reset_code, reset_expected);
        expect_equal({name, " cds"}, $signed(tester.cds), cds_expected);
        expect_equal({name, " pixel resets"}, tester.pixel_resets, 1);
        $display("logic: %s signal %0d reset %0d cds %0d", name, tester.signal_code, tester.reset_code,
                 $signed(tester.cds));
    endtask

    // Set a pixel so that its comparator edge comes a given number of periods into a conversion
    task automatic place(input int pixel, input real start_level, input real periods);
        tester.model.set_photodiode(pixel, tester.photodiode_for_edge(start_level, periods));
    endtask

    function automatic real crossing_of(input int pixel);
        return tester.model.crossing_level(tester.model.photodiode[pixel]);
    endfunction

    real crossing, level, kept;
    int  code, window_code;
    bit  seen;

    initial begin
        // Let the model read its plusargs first
        #1;

        // Bend the ramp and offset the line so that the equations, not a straight ramp, set the codes
        tester.model.line_drop = -0.2e-3;
        tester.model.column_position = 1.0;
        tester.model.reset_residue = 0.8e-3;
        tester.model.reset_residue_trim = 1.1e-3;
        tester.model.comparator_delay = 63e-9;
        for (int c = 0; c < 32; c++)
            tester.model.set_code_slope(c, 2930.0 * (56 + c) / 68, 1200.0);

        tester.power_up();
        $display("logic: reset released");

        // Full mode, mid-scale, then dark after its reset
        place(5, V_START, 250.4);
        crossing = crossing_of(5);
        row_run(5, 0, 0, 0, 0);
        expect_row("full mid-scale", 0, 0, 0, crossing);
        expect_equal("full mid-scale signal from its edge", tester.signal_code, 252);
        crossing = crossing_of(5);
        row_run(5, 0, 0, 0, 0);
        expect_row("full dark", 0, 0, 0, crossing);
        expect_equal("full dark cds", $signed(tester.cds), 0);

        // Window mode around an exposed pixel
        tester.model.expose(5, 0.080);
        crossing = crossing_of(5);
        code = tester.model.expected_code(V_START, crossing, 0, tester.FULL_LENGTH, tester.trim, PERIOD);
        row_run(5, 0, 1, code - 10, 24);
        expect_row("window", 1, code - 10, 24, crossing);

        // Window with the crossing in its first and in its last period
        window_code = 200;
        level = V_START - window_code * LSB;
        place(6, level, 0.5);
        crossing = crossing_of(6);
        row_run(6, 0, 1, window_code, 24);
        expect_row("window first code", 1, window_code, 24, crossing);
        expect_equal("window first code signal", tester.signal_code, window_code + 2);
        place(6, level, 15.5);
        crossing = crossing_of(6);
        row_run(6, 0, 1, window_code, 24);
        expect_row("window last code", 1, window_code, 24, crossing);
        expect_equal("window last code signal", tester.signal_code, window_code + 17);

        // Misses: after the signal window, before it, and a reset window below the reset crossing
        place(7, level, 17.5);
        crossing = crossing_of(7);
        row_run(7, 0, 1, window_code, 24);
        expect_row("signal after its window", 1, window_code, 24, crossing);
        expect_equal("signal after its window signal", tester.signal_code, MISS);
        expect_equal("signal after its window cds", $signed(tester.cds), 511);
        place(7, level, -3.0);
        crossing = crossing_of(7);
        row_run(7, 0, 1, window_code, 24);
        expect_row("signal before its window", 1, window_code, 24, crossing);
        expect_equal("signal before its window signal", tester.signal_code, MISS);
        tester.model.expose(7, 0.050);
        crossing = crossing_of(7);
        code = tester.model.expected_code(V_START, crossing, 0, tester.FULL_LENGTH, tester.trim, PERIOD);
        row_run(7, 0, 1, code - 8, 60);
        expect_row("reset past its window", 1, code - 8, 60, crossing);
        expect_equal("reset past its window reset", tester.reset_code, MISS);
        expect_equal("reset past its window cds", $signed(tester.cds), tester.signal_code - 511);

        // Saturation: no crossing in a full conversion
        tester.model.set_photodiode(8, tester.model.photodiode_for(0.10));
        crossing = crossing_of(8);
        row_run(8, 0, 0, 0, 0);
        expect_row("saturated", 0, 0, 0, crossing);
        expect_equal("saturated signal", tester.signal_code, MISS);
        expect_equal("saturated cds", $signed(tester.cds), 511);

        // One conversion without a pixel reset (MODE = 1)
        place(9, V_START, 300.3);
        kept = tester.model.photodiode[9];
        row_run(9, 1, 0, 0, 0);
        expect_equal("mode 1 signal", tester.signal_code, 302);
        expect_equal("mode 1 reset", tester.reset_code, MISS);
        expect_equal("mode 1 pixel resets", tester.pixel_resets, 0);
        expect_equal("mode 1 keeps the photodiode", tester.model.photodiode[9] == kept, 1);

        // Back-to-back rows, the second started on the first free period
        place(10, V_START, 120.6);
        place(11, V_START, 80.6);
        tester.start_row(10, 0, 0, 0, 0);
        tester.wait_valid(seen);
        expect_equal("back-to-back first signal", tester.signal_code, 122);
        repeat (2) @(negedge tester.clk);
        tester.start_row(11, 0, 0, 0, 0);
        tester.wait_valid(seen);
        tester.finish_row();
        expect_equal("back-to-back second signal", tester.signal_code, 82);
        expect_equal("back-to-back second pixel resets", tester.pixel_resets, 1);

        // START and another ROW during a row are ignored
        place(12, V_START, 60.5);
        fork
            row_run(12, 0, 0, 0, 0);
            begin
                repeat (300) @(negedge tester.clk);
                tester.row = 4'd3;
                tester.start = 1'b1;
                @(negedge tester.clk);
                tester.start = 1'b0;
            end
        join
        expect_equal("start during a row signal", tester.signal_code, 62);
        repeat (20) @(negedge tester.clk);
        expect_equal("start during a row leaves no row running", tester.model.select, 0);

        // RST_N during a row: outputs cleared, no VALID, and the next row converts
        place(13, V_START, 90.5);
        tester.start_row(13, 0, 0, 0, 0);
        repeat (400) @(negedge tester.clk);
        tester.rst_n = 1'b0;
        #30;
        expect_equal("reset during a row select", tester.model.select, 0);
        expect_equal("reset during a row valid", tester.valid, 0);
        expect_equal("reset during a row signal", tester.signal_code, MISS);
        repeat (2) @(negedge tester.clk);
        tester.rst_n = 1'b1;
        tester.expected_row = -1;
        repeat (600) begin
            @(posedge tester.clk);
            if (tester.valid)
                fail("VALID after a row cut by RST_N");
        end
        crossing = crossing_of(13);
        row_run(13, 0, 0, 0, 0);
        expect_row("row after a reset", 0, 0, 0, crossing);

        // Every ROW address, each pixel at its own level
        for (int pixel = 0; pixel < 16; pixel++)
            place(pixel, V_START, 40.5 + 25 * pixel);
        for (int pixel = 0; pixel < 16; pixel++) begin
            crossing = crossing_of(pixel);
            row_run(pixel, 0, 0, 0, 0);
            expect_row($sformatf("row %0d", pixel), 0, 0, 0, crossing);
            expect_equal($sformatf("row %0d signal from its edge", pixel), tester.signal_code, 42 + 25 * pixel);
        end

        // Other trim codes
        tester.trim = 5'd0;
        place(4, V_START, 200.5);
        crossing = crossing_of(4);
        row_run(4, 0, 0, 0, 0);
        expect_row("trim 0", 0, 0, 0, crossing);
        expect_equal("trim 0 signal from its edge", tester.signal_code, 202);
        tester.trim = 5'd31;
        place(4, V_START, 200.5);
        row_run(4, 0, 0, 0, 0);
        expect_equal("trim 31 signal from its edge", tester.signal_code, 202);

        // Count the tester's select faults
        expect_equal("select faults", tester.select_faults, 0);

        $display("logic: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Test-mode counter testbench, on bench patterns and on the real-number model

`timescale 1ns/1ps

module tmbench;

    localparam time HALF = 500ns;

    // clkgen's PENS crosses VDD/2 about 3 ns after each CLK edge at tt (testcode bench)
    localparam time PENS_DELAY = 3ns;

    logic CLK   = 1'b0;
    logic RST_N = 1'b0;
    logic TEST  = 1'b0;
    wire  PENS;
    logic SE    = 1'b0;
    logic SI    = 1'b0;
    wire  SO;

    int checks   = 0;
    int failures = 0;

    tmctl dut (.*);

    always #(HALF) CLK = ~CLK;

    // PENS comes from the bench's patterns or from the model, one source at a time
    logic pattern_pens = 1'b0;
    logic model_pens;
    logic model_mode = 1'b0;
    assign PENS = model_mode ? model_pens : pattern_pens;

    // The model runs from the start at its design targets, regulating at VREF = 1.0 V
    real vref = 1.0;
    real iload = 0.0;
    real vpp;
    olaboost_model model (.CLK(CLK), .EN(1'b1), .IN(1'b0), .VREF(vref), .ILOAD(iload),
                          .VPP(vpp), .OUT(), .PENS(model_pens));

    // PENS flags to play, an entry a cycle, first half in bit 1 and second half in bit 0
    logic [1:0] pattern[$];
    logic [1:0] flags = 2'b00;

    // Drive the pattern's PENS for each half cycle just after the CLK edge that starts it
    always @(CLK) begin
        if (CLK) flags = (pattern.size() != 0) ? pattern.pop_front() : 2'b00;
        #(PENS_DELAY) pattern_pens = CLK ? flags[1] : flags[0];
    end

    // Queue count cycles of the same flags
    task automatic queue(input logic [1:0] cycle_flags, input int count);
        repeat (count) pattern.push_back(cycle_flags);
    endtask

    // Step to mid-cycle, so that cycles queued now start at the next rising edge
    task automatic mid_cycle();
        @(negedge CLK);
        #100ns;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Shift the code out through SO, MSB first, while fill goes in through SI
    task automatic scan(output logic [7:0] code, input logic [7:0] fill);
        for (int index = 7; index >= 0; index--) begin
            @(negedge CLK);
            #100ns;
            SE = 1'b1;
            SI = fill[index];
            #300ns code[index] = SO;
        end
        @(negedge CLK);
        #100ns;
        SE = 1'b0;
        SI = 1'b0;
    endtask

    task automatic check(input string name, input logic [7:0] code, input logic [7:0] expected);
        checks++;
        if (code === expected) begin
            $display("tmbench: pass  %s: code %0d", name, code);
        end else begin
            failures++;
            $display("tmbench: FAIL  %s: code %0d (%b), expected %0d", name, code, code, expected);
        end
    endtask

    // A code within tolerance counts of the expected value
    task automatic check_near(input string name, input logic [7:0] code, input real expected,
                              input real tolerance);
        checks++;
        if (!$isunknown(code) && code >= expected - tolerance && code <= expected + tolerance) begin
            $display("tmbench: pass  %s: code %0d, expected %.2f +- %.0f", name, code, expected, tolerance);
        end else begin
            failures++;
            $display("tmbench: FAIL  %s: code %0d (%b), expected %.2f +- %.0f", name, code, code, expected,
                     tolerance);
        end
    endtask

    // Expected code from the model's charge balance in regulation
    // Over a window the pump's charge meets the load, the divider and the refresh:
    // halves/2 = 128 (ILOAD + internal) / (q(VPP) x 1 MHz), with q taken mid-way between the trips.
    function automatic real balance_code(input real load);
        real v_mid, charge;
        v_mid = 0.5 * (model.det.trip_rise_v + model.det.trip_fall_v) * vref / model.det.vref_bench;
        charge = model.pump.charge_per_clock(v_mid) * 1.0e-12;
        return 128.0 * (load + model.iinternal) / (charge * 1.0e6);
    endfunction

    // Window of the model at a load, read through the scan chain
    // A window opens at the next burst after TEST rises; 200 cycles see it end, and the next one, cut by
    // TEST falling, leaves the code alone.
    task automatic model_window(input string name, input real load);
        real expected;
        logic [7:0] value;
        iload = load;
        wait_cycles(100);
        expected = balance_code(load);
        start_window();
        wait_cycles(200);
        end_window(value);
        // Bursts of a few halves each open and end a window, so a window may hold one burst
        // more or less than the average: 2 counts at these loads.
        check_near(name, value, expected, 2.0);
    endtask

    // End the window with TEST low, then shift the code out
    task automatic end_window(output logic [7:0] code);
        mid_cycle();
        TEST = 1'b0;
        scan(code, 8'h00);
    endtask

    // End the window and check its code
    task automatic read_code(input string name, input logic [7:0] expected);
        logic [7:0] code;
        end_window(code);
        check(name, code, expected);
    endtask

    // Raise TEST in mid-cycle, before the window's cycles are queued
    task automatic start_window();
        mid_cycle();
        TEST = 1'b1;
    endtask

    // Stop the run if a case hangs, without a figure
    initial begin
        #20ms;
        $display("tmbench: error, the bench did not finish in 20 ms");
        $fatal(1);
    end

    logic [7:0] code;

    initial begin
        $display("tmbench: reset");
        wait_cycles(3);
        mid_cycle();
        RST_N = 1'b1;
        wait_cycles(3);

        // Three halves in every seven cycles: 18 periods and two cycles, 57 halves
        start_window();
        repeat (20) begin
            queue(2'b11, 1);
            queue(2'b10, 1);
            queue(2'b00, 5);
        end
        wait_cycles(142);
        read_code("constant duty", 8'd28);

        // High in the 128th cycle and the one after it: 4 halves in the window
        start_window();
        queue(2'b11, 1);
        queue(2'b00, 126);
        queue(2'b11, 2);
        wait_cycles(132);
        read_code("128th and 129th cycles", 8'd2);

        // Same, opened in the second half of the first cycle: 3 halves
        start_window();
        queue(2'b01, 1);
        queue(2'b00, 126);
        queue(2'b11, 2);
        wait_cycles(132);
        read_code("opened in the second half", 8'd1);

        // Back to back: 20 halves, then a window opened in cycle 128 with 25 halves
        start_window();
        queue(2'b11, 10);
        queue(2'b00, 118);
        queue(2'b10, 1);
        queue(2'b11, 11);
        queue(2'b00, 115);
        queue(2'b11, 2);
        wait_cycles(150);
        scan(code, 8'hff);
        check("first of two windows", code, 8'd10);
        wait_cycles(110);
        read_code("second of two windows", 8'd12);

        // Burst across the window's end: cycle 0 and cycles 120 to 127, 18 halves
        start_window();
        queue(2'b11, 1);
        queue(2'b00, 119);
        queue(2'b11, 16);
        wait_cycles(140);
        read_code("burst across the window's end", 8'd9);

        // PENS high for the whole window and after it: 256 halves
        start_window();
        queue(2'b11, 300);
        wait_cycles(302);
        read_code("whole window high", 8'd128);

        // Same, rising in the second half: 255 halves
        start_window();
        queue(2'b01, 1);
        queue(2'b11, 299);
        wait_cycles(302);
        read_code("whole window high from the second half", 8'd127);

        // PENS never high: no window opens, so a code loaded through SI stays
        scan(code, 8'h5a);
        start_window();
        wait_cycles(300);
        read_code("PENS never high", 8'h5a);

        // Scan-in patterns come out unchanged, MSB first
        scan(code, 8'ha5);
        scan(code, 8'h01);
        check("scan-in a5", code, 8'ha5);
        scan(code, 8'h80);
        check("scan-in 01", code, 8'h01);
        scan(code, 8'h00);
        check("scan-in 80", code, 8'h80);

        // TEST dropped in the second window: the first window's 6 halves stay
        start_window();
        queue(2'b11, 3);
        queue(2'b00, 135);
        repeat (40) begin
            queue(2'b11, 1);
            queue(2'b00, 3);
        end
        wait_cycles(198);
        mid_cycle();
        TEST = 1'b0;
        wait_cycles(110);
        read_code("TEST dropped in the next window", 8'd3);

        // The counter starts afresh after the cut window
        start_window();
        queue(2'b11, 1);
        queue(2'b00, 126);
        queue(2'b11, 2);
        wait_cycles(132);
        read_code("window after a cut window", 8'd2);

        // TEST dropped in the last cycle of the second window (cycle 265): the first window's 6 halves stay
        start_window();
        queue(2'b11, 3);
        queue(2'b00, 135);
        queue(2'b11, 4);
        wait_cycles(266);
        mid_cycle();
        TEST = 1'b0;
        wait_cycles(2);
        read_code("TEST dropped in the last cycle", 8'd3);

        // RST_N asserted in the second window, with PENS high: code cleared
        start_window();
        queue(2'b11, 7);
        queue(2'b00, 131);
        queue(2'b11, 20);
        wait_cycles(150);
        @(negedge CLK);
        #250ns RST_N = 1'b0;
        wait_cycles(12);
        mid_cycle();
        RST_N = 1'b1;
        scan(code, 8'h00);
        check("RST_N in a window", code, 8'd0);

        // The counter starts afresh after reset, with TEST still high
        mid_cycle();
        queue(2'b11, 1);
        queue(2'b00, 126);
        queue(2'b11, 2);
        wait_cycles(132);
        read_code("window after RST_N", 8'd2);

        // The model's PENS in regulation, long after its start-up
        model_mode = 1'b1;
        if (vpp < 4.5) begin
            failures++;
            $display("tmbench: FAIL  model not in regulation: VPP %.3f V", vpp);
        end
        model_window("model at no load", 0.0);
        model_window("model at 0.5 uA", 0.5e-6);
        model_window("model at 1 uA", 1.0e-6);
        model_window("model at 0.25 uA", 0.25e-6);
        model_mode = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

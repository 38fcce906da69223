// Test-mode counter reset test

`timescale 1ns/1ps

module tmreset;

    localparam time HALF = 500ns;

    logic CLK   = 1'b0;
    logic RST_N = 1'b0;
    logic TEST  = 1'bx;
    logic PENS  = 1'bx;
    logic SE    = 1'bx;
    logic SI    = 1'bx;
    wire  SO;

    int samples   = 0;
    int x_outputs = 0;

    tmctl dut (.*);

    always #(HALF) CLK = ~CLK;

    string phase = "in reset, inputs unknown";

    // Sample SO 100 ns before every CLK edge
    always @(CLK) begin
        #(HALF - 100ns);
        samples++;
        if ($isunknown(SO)) begin
            x_outputs++;
            $display("tmreset: SO is %b at %0d ns, %s", SO, $time, phase);
        end
    end

    // Stop the run if it hangs, without a figure
    initial begin
        #5ms;
        $display("tmreset: error, the test did not finish in 5 ms");
        $fatal(1);
    end

    logic [7:0] code;
    int seed = 1;

    initial begin
        // Hold reset with every other input unknown, then toggling after each CLK edge
        $display("tmreset: RST_N low, inputs unknown");
        repeat (10) @(CLK);
        $display("tmreset: RST_N low, inputs toggling");
        phase = "in reset, inputs toggling";
        repeat (40) begin
            @(CLK);
            #3ns {TEST, PENS, SE, SI} = $random(seed);
        end

        // Settle the inputs and release reset in mid-cycle
        @(negedge CLK);
        #100ns {TEST, PENS, SE, SI} = 4'b0000;
        repeat (4) @(CLK);
        @(negedge CLK);
        #250ns RST_N = 1'b1;
        $display("tmreset: RST_N released");
        phase = "after reset, TEST low";
        repeat (40) @(CLK);

        // Run a whole window with PENS toggling just after the CLK edges
        $display("tmreset: TEST high, PENS toggling for 140 cycles");
        phase = "TEST high";
        @(negedge CLK);
        #100ns TEST = 1'b1;
        repeat (280) begin
            @(CLK);
            #3ns PENS = $random(seed);
        end
        @(negedge CLK);
        #100ns;
        PENS = 1'b0;
        TEST = 1'b0;

        // Shift the whole code register out twice, so that every bit passes SO
        $display("tmreset: scan out");
        phase = "scan out";
        repeat (2) begin
            for (int index = 7; index >= 0; index--) begin
                @(negedge CLK);
                #100ns;
                SE = 1'b1;
                SI = 1'b0;
                #300ns code[index] = SO;
            end
            $display("tmreset: code %b", code);
        end
        @(negedge CLK);
        #100ns SE = 1'b0;
        repeat (4) @(CLK);

        $display("samples = %0d", samples);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule

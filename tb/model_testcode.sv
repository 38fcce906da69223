// Test code of the model in regulation

module model_testcode;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real HALF_NS = 500.0;

    logic clk, en, in, rst_n, test, se, si, so;
    logic out, pens;
    real vref, iload, vpp;
    logic [7:0] code;

    olaboost_model dut (.CLK(clk), .EN(en), .IN(in), .VREF(vref), .ILOAD(iload),
                        .VPP(vpp), .OUT(out), .PENS(pens));
    tmctl counter (.CLK(clk), .RST_N(rst_n), .TEST(test), .PENS(pens), .SE(se), .SI(si), .SO(so));

    // 1 MHz clock, rising at 0.5 us
    initial begin
        clk = 1'b0;
        #(HALF_NS);
        forever #(HALF_NS) clk = ~clk;
    end

    // Shift the code out through SO, MSB first, sampled before each rising edge
    task automatic scan_out(output logic [7:0] value);
        @(negedge clk) se = 1'b1;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            #(HALF_NS - 10.0) value[bit_index] = so;
            @(negedge clk);
        end
        se = 1'b0;
    endtask

    // Settle in regulation from 5.0 V, count one window, then read the code
    initial begin
        if (!$value$plusargs("iload=%f", iload))
            $fatal(1, "model_testcode: give the rail load as +iload=AMPS");
        vref = 1.0;
        in = 1'b0;
        en = 1'b1;
        rst_n = 1'b0;
        test = 1'b0;
        se = 1'b0;
        si = 1'b0;
        #(2000.0) rst_n = 1'b1;
        #(40000.0) @(negedge clk) test = 1'b1;

        // the window opens at the next burst and lasts 128 cycles
        fork
            wait (counter.counting);
            #(400000.0);
        join_any
        if (!counter.counting)
            $fatal(1, "model_testcode: no burst within 400 us at %g A", iload);
        wait (!counter.counting);
        @(negedge clk) test = 1'b0;
        scan_out(code);
        $display("code = %0d", code);
        $display("vpp_end_v = %.4f", vpp);
        $finish;
    end

endmodule

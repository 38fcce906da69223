// Model start-up from a discharged reservoir

module model_startup;

    timeunit 1ns;
    timeprecision 1ps;

    logic clk, en, in;
    real vref, iload_a, iload, vpp;
    logic out, pens;
    real t_enable_ns;

    olaboost_model dut (.CLK(clk), .EN(en), .IN(in), .VREF(vref), .ILOAD(iload),
                        .VPP(vpp), .OUT(out), .PENS(pens));

    // Clock as the transistor bench drives it, rising at 0.5 us
    initial begin
        clk = 1'b0;
        #500;
        forever #500 clk = ~clk;
    end

    // Load that fades below 0.5 V, as the transistor bench's does
    always @(vpp)
        iload = iload_a * ((1.0 - $exp(-2.0 * vpp / 0.2)) / (1.0 + $exp(-2.0 * vpp / 0.2)));

    // Enable at 2 us, then wait for 4.75 V
    initial begin
        if (!$value$plusargs("iload=%f", iload_a))
            iload_a = 1.0e-6;
        vref = 1.0;
        in = 1'b0;
        en = 1'b0;
        t_enable_ns = 2000.0;
        #(t_enable_ns) en = 1'b1;

        fork
            wait (vpp >= 4.75);
            #243000;
        join_any
        if (vpp < 4.75)
            $fatal(1, "model: VPP is %.3f V at 245 us and never reached 4.75 V", vpp);
        $display("t_vpp_us = %.4f", ($realtime - t_enable_ns) / 1000.0);
        $finish;
    end

endmodule

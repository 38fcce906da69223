// Test-mode counter for co-simulation in ngspice

`timescale 1ns/1ps

module tmctl_cosim (
    input  wire CLK,
    input  wire RST_N,
    input  wire TEST,
    input  wire PENS,
    output wire SO,
    output wire C0, C1, C2, C3, C4, C5, C6, C7
);

    tmctl dut (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .PENS(PENS),
        .SE(1'b0), .SI(1'b0), .SO(SO)
    );

    // Expose the code register so that the bench can read it without scan
    assign {C7, C6, C5, C4, C3, C2, C1, C0} = dut.code;

endmodule

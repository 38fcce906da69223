// Test-mode counter for co-simulation in ngspice

`timescale 1ns/1ps

module tmctl_cosim (
    input  wire CLK,
    input  wire RST_N,
    input  wire TEST,
    input  wire PENS,
    input  wire SE,
    input  wire SI,
    output wire SO
);

    tmctl dut (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .PENS(PENS),
        .SE(SE), .SI(SI), .SO(SO)
    );

endmodule

// Pump clock gating

module clkgen_model (
    input  logic CLK,
    input  logic EN,
    input  logic PEN,
    output logic PENS
);

    timeunit 1ns;
    timeprecision 1ps;

    // Take the enable at every clock edge, so a half cycle is never cut
    initial PENS = 1'b0;

    always @(posedge CLK or negedge CLK)
        PENS <= EN && PEN;

endmodule

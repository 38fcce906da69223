// Level shifter and driver delays

module hvcore_model (
    input  logic CLK,
    input  logic EN,
    input  logic IN,
    output logic OUT
);

    timeunit 1ns;
    timeprecision 1ps;

    import model_params::*;

    real tpd_rise_ns, tpd_fall_ns;
    logic level;

    initial begin
        tpd_rise_ns = figure("tpd_rise_ns", 10.0);
        tpd_fall_ns = figure("tpd_fall_ns", 10.0);
        OUT = 1'b0;
    end

    // Send each input edge, and the level again at each rising clock edge
    // EN low forces the sent level low, so OUT falls through the same path.
    always @(IN or EN or posedge CLK) begin
        level = IN && EN;
        if (level && !OUT)
            OUT <= #(tpd_rise_ns) 1'b1;
        else if (!level && OUT)
            OUT <= #(tpd_fall_ns) 1'b0;
    end

endmodule

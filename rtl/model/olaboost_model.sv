// Olaboost real-number model

module olaboost_model (
    input  logic CLK,
    input  logic EN,
    input  logic IN,
    input  real  VREF,
    input  real  ILOAD,
    output real  VPP,
    output logic OUT,
    output logic PENS
);

    timeunit 1ns;
    timeprecision 1ps;

    import model_params::*;

    // Time step of the rail, well below a half cycle and the comparator delay
    localparam real STEP_NS = 10.0;

    real c_rail_pf, c_stage_share_pf, vpp_parked_v, idiv_na, q_refresh_pc;
    real ipump, iinternal, vpp_start;
    logic pen;

    clkgen_model clkgen (.CLK(CLK), .EN(EN), .PEN(pen), .PENS(PENS));
    pump_model   pump   (.PENS(PENS), .VPP(VPP), .IPUMP(ipump));
    vppdet_model det    (.VPP(VPP), .VREF(VREF), .PEN(pen));
    hvcore_model hv     (.CLK(CLK), .EN(EN), .IN(IN), .OUT(OUT));

    // Rail capacitance and internal drain from VPP
    // The pump's stage reservoirs follow the rail at start-up, node k at (k - 1)/4 of its rise, and their
    // charge costs the output in the same ratio, so they add C ((k - 1)/4)^2 each. The divider's current is
    // taken at 5 V at every level, and the refresh draws its charge each clock.
    initial begin
        c_rail_pf        = figure("c_rail_pf", 102.0);
        c_stage_share_pf = figure("c_stage_share_pf", 10.5);
        vpp_parked_v     = figure("vpp_parked_v", 0.8);
        idiv_na          = figure("idiv_na", 60.0);
        q_refresh_pc     = figure("q_refresh_pc", 0.2);
        iinternal        = idiv_na * 1.0e-9 + q_refresh_pc * 1.0e-12 * 1.0e6;
        VPP              = vpp_parked_v;

        // Start from a charged reservoir where a bench asks, as .ic does on the transistors
        if ($value$plusargs("vpp_start=%f", vpp_start))
            VPP = vpp_start;
    end

    // C dV/dt = I, with the clamp from VDD holding the parked level
    always #(STEP_NS) begin
        VPP = VPP + (ipump - ILOAD - iinternal) * STEP_NS * 1.0e-9 / ((c_rail_pf + c_stage_share_pf) * 1.0e-12);
        if (VPP < vpp_parked_v)
            VPP = vpp_parked_v;
    end

endmodule

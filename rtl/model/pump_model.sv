// Four-stage pump, charge per clock against VPP

module pump_model (
    input  logic PENS,
    input  real  VPP,
    output real  IPUMP
);

    timeunit 1ns;
    timeprecision 1ps;

    import model_params::*;

    localparam int LEVELS = 8;
    localparam real CLOCK_HZ = 1.0e6;

    real vdd;
    real level_v [LEVELS];
    real charge_pc [LEVELS];

    // Charge per clock at the levels of the pump bench
    initial begin
        vdd = figure("vdd", 1.8);
        level_v = '{vdd, 2.5, 3.0, 3.5, 4.0, 4.75, 5.0, 5.25};
        charge_pc[0] = figure("q_clk_pc_vdd", 9.0);
        charge_pc[1] = figure("q_clk_pc_2v5", 8.2);
        charge_pc[2] = figure("q_clk_pc_3v0", 7.6);
        charge_pc[3] = figure("q_clk_pc_3v5", 7.0);
        charge_pc[4] = figure("q_clk_pc_4v0", 6.3);
        charge_pc[5] = figure("q_clk_pc_4v75", 5.3);
        charge_pc[6] = figure("q_clk_pc_5v0", 5.0);
        charge_pc[7] = figure("q_clk_pc_5v25", 4.7);
    end

    // Interpolate between levels, and extend the end segments
    function automatic real charge_per_clock(input real v);
        int k;
        k = 0;
        while (k < LEVELS - 2 && v > level_v[k + 1])
            k++;
        return charge_pc[k] + (charge_pc[k + 1] - charge_pc[k])
               * (v - level_v[k]) / (level_v[k + 1] - level_v[k]);
    endfunction

    // Average current while a half cycle pumps
    always @(PENS or VPP)
        IPUMP = PENS ? charge_per_clock(VPP) * 1.0e-12 * CLOCK_HZ : 0.0;

endmodule

// VPP detector with hysteresis below the rising trip

module vppdet_model (
    input  real  VPP,
    input  real  VREF,
    output logic PEN
);

    timeunit 1ns;
    timeprecision 1ps;

    import model_params::*;

    real vref_bench, trip_rise_v, trip_fall_v, delay_ns, delay_fall_ns;
    logic decided_high;

    // Trips as VPP levels at the bench's reference, and decision delays at 7 mV of tap overdrive
    initial begin
        vref_bench    = figure("vref", 1.0);
        trip_rise_v   = figure("trip_rise_v", 5.0);
        trip_fall_v   = figure("trip_fall_v", 4.96);
        delay_ns      = figure("delay_ns", 150.0);
        delay_fall_ns = figure("delay_fall_ns", 150.0);
        decided_high  = 1'b0;
        PEN           = 1'b1;
    end

    // Stop the pump above the rising trip, restart it below the falling trip
    // The trips scale with VREF, because the divider ratio and the comparator's offset do not.
    always @(VPP or VREF) begin
        if (!decided_high && VPP >= trip_rise_v * VREF / vref_bench) begin
            decided_high = 1'b1;
            PEN <= #(delay_ns) 1'b0;
        end else if (decided_high && VPP <= trip_fall_v * VREF / vref_bench) begin
            decided_high = 1'b0;
            PEN <= #(delay_fall_ns) 1'b1;
        end
    end

endmodule

`timescale 1ns / 1ps

module kadro_model_freq_tb #(
    parameter real VTRIP      = 0.0,
    parameter real ICHARGE    = 0.0,
    parameter real CRAMP      = 0.0,
    parameter real SLOPE_LOW  = 0.0,
    parameter real SLOPE_MID  = 0.0,
    parameter real SLOPE_HIGH = 0.0,
    parameter real DELAY_LOW  = 0.0,
    parameter real DELAY_MID  = 0.0,
    parameter real DELAY_HIGH = 0.0,
    parameter real REF_START  = 0.0
);

    localparam real NS = 1.0e9;
    localparam integer SETTLE_CYCLES = 3;
    localparam integer CYCLES = 20;

    logic VDDA = 1'b1;
    logic VSSA = 1'b0;
    logic en = 1'b0;
    logic osc;
    logic ref_ok;

    kadro_model #(
        .VTRIP(VTRIP), .ICHARGE(ICHARGE), .CRAMP(CRAMP),
        .SLOPE_LOW(SLOPE_LOW), .SLOPE_MID(SLOPE_MID), .SLOPE_HIGH(SLOPE_HIGH),
        .DELAY_LOW(DELAY_LOW), .DELAY_MID(DELAY_MID), .DELAY_HIGH(DELAY_HIGH),
        .REF_START(REF_START)
    ) model (.*);

    real first_rise;
    real rise_at;
    real fall_at;
    real high_total = 0.0;
    real low_total = 0.0;

    initial begin
        #100 en = 1'b1;
        repeat (SETTLE_CYCLES) @(posedge osc);
        first_rise = $realtime;
        rise_at = first_rise;

        // whole periods, rise to rise
        repeat (CYCLES) begin
            @(negedge osc);
            fall_at = $realtime;
            high_total = high_total + (fall_at - rise_at);
            @(posedge osc);
            rise_at = $realtime;
            low_total = low_total + (rise_at - fall_at);
        end

        $display("model_freq_hz = %.9g", CYCLES * NS / (rise_at - first_rise));
        $display("model_half_high_s = %.9g", high_total / CYCLES / NS);
        $display("model_half_low_s = %.9g", low_total / CYCLES / NS);
        $finish;
    end

    // The limit counts periods of the model's own equation: twice the run it should take.
    initial begin
        #1;
        #(2.0 * (REF_START + (SETTLE_CYCLES + CYCLES + 1) * 2.0 * model.HALF_PERIOD) * NS);
        $fatal(1, "kadro_model_freq_tb: osc made fewer than %0d periods in twice the time they should take",
               SETTLE_CYCLES + CYCLES);
    end

endmodule

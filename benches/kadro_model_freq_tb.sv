`timescale 1ns / 1ps

`include "kadro_model_parameters.svh"

module kadro_model_freq_tb #(
    `KADRO_MODEL_PARAMETERS,
    parameter integer FIRST_CODE = -1,
    parameter integer LAST_CODE  = -1
);

    localparam real NS = 1.0e9;
    localparam integer SETTLE_CYCLES = 2;
    localparam integer CYCLES = 5;

    logic VDDA = 1'b1;
    logic VSSA = 1'b0;
    logic en = 1'b0;
    logic [7:0] trim;
    logic osc;
    logic ref_ok;

    kadro_model #(
        `KADRO_MODEL_OVERRIDES
    ) model (.*);

    real first_rise;
    real rise_at;
    real fall_at;
    real high_total;
    real low_total;

    // Each code after the first is set just after a rising edge of osc, so the model changes
    // its code in the middle of a ramp.
    initial begin
        if (!(0 <= FIRST_CODE && FIRST_CODE <= LAST_CODE && LAST_CODE <= 255))
            $fatal(1, "kadro_model_freq_tb: the codes run from %0d to %0d, not within 0 to 255", FIRST_CODE, LAST_CODE);
        trim = FIRST_CODE;
        #100 en = 1'b1;

        for (int code = FIRST_CODE; code <= LAST_CODE; code++) begin
            trim = code;
            repeat (SETTLE_CYCLES) @(posedge osc);
            first_rise = $realtime;
            rise_at = first_rise;
            high_total = 0.0;
            low_total = 0.0;

            // whole periods, rise to rise
            repeat (CYCLES) begin
                @(negedge osc);
                fall_at = $realtime;
                high_total = high_total + (fall_at - rise_at);
                @(posedge osc);
                rise_at = $realtime;
                low_total = low_total + (rise_at - fall_at);
            end

            $display("model_freq_hz_%0d = %.12g", code, CYCLES * NS / (rise_at - first_rise));
            $display("model_half_high_s_%0d = %.12g", code, high_total / CYCLES / NS);
            $display("model_half_low_s_%0d = %.12g", code, low_total / CYCLES / NS);
        end
        $finish;
    end

    // The limit counts periods at code 0, the slowest: twice the run they should take.
    initial begin
        #1;
        #(2.0 * (REF_START + (LAST_CODE - FIRST_CODE + 1) * (SETTLE_CYCLES + CYCLES + 1) * 2.0 * model.HALF_PERIOD) * NS);
        $fatal(1, "kadro_model_freq_tb: osc made fewer periods than codes %0d to %0d need in twice the time they should take",
               FIRST_CODE, LAST_CODE);
    end

endmodule

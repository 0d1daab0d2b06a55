`timescale 1ns / 1ps

module kadro_model #(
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
) (
    input  logic VDDA,
    input  logic VSSA,
    input  logic en,
    output logic osc,
    output logic ref_ok
);

    localparam real NS = 1.0e9;
    localparam real STEP_NS = 10.0;
    localparam real RESOLUTION_NS = 0.001;

    // Half period, in seconds. The detector delay is interpolated linearly at the running slope
    // and, beyond the measured slopes, extrapolated along the nearer segment.
    localparam real SLOPE = ICHARGE / CRAMP;
    localparam real RAMP_TIME = VTRIP / SLOPE;
    localparam real DELAY = SLOPE <= SLOPE_MID
        ? DELAY_LOW + (SLOPE - SLOPE_LOW) * (DELAY_MID - DELAY_LOW) / (SLOPE_MID - SLOPE_LOW)
        : DELAY_MID + (SLOPE - SLOPE_MID) * (DELAY_HIGH - DELAY_MID) / (SLOPE_HIGH - SLOPE_MID);
    localparam real HALF_PERIOD = RAMP_TIME + DELAY;

    real v_c1;
    real v_c2;
    real ramp_start;
    real trip_at;
    real swap_at;

    wire enabled = VDDA === 1'b1 && VSSA === 1'b0 && en === 1'b1;

    // parameters from the block runs
    task automatic require_positive(input string name, input real value);
        if (!(value > 0.0))
            $fatal(1, "kadro_model: %s = %g, but it must be positive and come from the block runs at the corner",
                   name, value);
    endtask

    initial begin
        require_positive("VTRIP", VTRIP);
        require_positive("ICHARGE", ICHARGE);
        require_positive("CRAMP", CRAMP);
        require_positive("SLOPE_LOW", SLOPE_LOW);
        require_positive("SLOPE_MID", SLOPE_MID);
        require_positive("SLOPE_HIGH", SLOPE_HIGH);
        require_positive("DELAY_LOW", DELAY_LOW);
        require_positive("DELAY_MID", DELAY_MID);
        require_positive("DELAY_HIGH", DELAY_HIGH);
        require_positive("REF_START", REF_START);
        if (!(SLOPE_LOW < SLOPE_MID && SLOPE_MID < SLOPE_HIGH))
            $fatal(1, "kadro_model: the slopes %g, %g, %g V/s do not increase", SLOPE_LOW, SLOPE_MID, SLOPE_HIGH);

        // extrapolated along a steep segment, the delay can fall to zero
        if (!(DELAY > 0.0))
            $fatal(1, "kadro_model: the detector delay at %g V/s comes out as %g s", SLOPE, DELAY);
    end

    // the active capacitor, from zero at ramp_start
    task automatic ramp_until(input real end_ns);
        real wait_ns;
        while (end_ns - $realtime > RESOLUTION_NS / 2) begin
            wait_ns = end_ns - $realtime;
            #(wait_ns < STEP_NS ? wait_ns : STEP_NS);
            if (osc)
                v_c2 = SLOPE * ($realtime - ramp_start) / NS;
            else
                v_c1 = SLOPE * ($realtime - ramp_start) / NS;
        end
    endtask

    // Swap times accumulate in real nanoseconds, so each edge lands within half a picosecond
    // of its ideal time and the 10 ns ramp steps never shift it.
    always begin : oscillate
        osc = 1'b0;
        ref_ok = 1'b0;
        v_c1 = 0.0;
        v_c2 = 0.0;
        wait (enabled);

        #(REF_START * NS);
        ref_ok = 1'b1;

        swap_at = $realtime;
        forever begin
            ramp_start = swap_at;
            trip_at = ramp_start + RAMP_TIME * NS;
            swap_at = trip_at + DELAY * NS;

            // ramp to the trip, then the detector delay
            ramp_until(trip_at);
            ramp_until(swap_at);

            // swap
            osc = !osc;
            if (osc)
                v_c1 = 0.0;
            else
                v_c2 = 0.0;
        end
    end

    // power-down and supply loss hold every node
    always @(negedge enabled)
        disable oscillate;

endmodule

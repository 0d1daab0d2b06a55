`timescale 1ns / 1ps

`include "kadro_model_parameters.svh"

module kadro_model #(
    `KADRO_MODEL_PARAMETERS
) (
    input  logic       VDDA,
    input  logic       VSSA,
    input  logic       en,
    input  logic [7:0] trim,
    output logic       osc,
    output logic       ref_ok
);

    localparam real NS = 1.0e9;
    localparam real TICK_NS = 10.0;
    localparam real RESOLUTION_NS = 0.001;

    // reference and ladder
    function automatic real resistance(input logic [7:0] code);
        return R_OPEN - (code[0] ? R_BIT0 : 0.0) - (code[1] ? R_BIT1 : 0.0) - (code[2] ? R_BIT2 : 0.0)
                      - (code[3] ? R_BIT3 : 0.0) - (code[4] ? R_BIT4 : 0.0) - (code[5] ? R_BIT5 : 0.0)
                      - (code[6] ? R_BIT6 : 0.0) - (code[7] ? R_BIT7 : 0.0);
    endfunction

    function automatic real vgs1_at(input real r);
        return VGS1_OPEN + VGS1_SWING * $ln(R_OPEN / r);
    endfunction

    // The detectors copy N1's current density, so their trip follows Vgs1 from code to code.
    function automatic real vtrip_at(input real r);
        return VTRIP_OPEN + vgs1_at(r) - VGS1_OPEN;
    endfunction

    function automatic real slope_at(input real r);
        return MIRROR * vgs1_at(r) / r / CRAMP;
    endfunction

    // start step and detector delay: linear between the measured slopes, and beyond them
    // along the nearer segment
    function automatic real at_slope(input real slope, input real low, input real mid, input real high);
        if (slope <= SLOPE_MID)
            return low + (slope - SLOPE_LOW) * (mid - low) / (SLOPE_MID - SLOPE_LOW);
        return mid + (slope - SLOPE_MID) * (high - mid) / (SLOPE_HIGH - SLOPE_MID);
    endfunction

    // half period of a steady code, in seconds
    function automatic real half_period(input real r);
        return (vtrip_at(r) - at_slope(slope_at(r), STEP_LOW, STEP_MID, STEP_HIGH)) / slope_at(r)
               + at_slope(slope_at(r), DELAY_LOW, DELAY_MID, DELAY_HIGH);
    endfunction

    // Code 0 gives the longest half period, and benches size their time-outs on it.
    localparam real HALF_PERIOD = half_period(R_OPEN);

    // state of the running ramp, volts and seconds
    logic running;
    logic [7:0] running_code;
    real r;
    real vgs1;
    real vtrip;
    real icharge;
    real slope;
    real delay;
    real v_ramp;
    real v_c1;
    real v_c2;
    real updated_at;
    real trip_at;
    real swap_at;

    wire enabled = VDDA === 1'b1 && VSSA === 1'b0 && en === 1'b1;

    // parameters from the block runs
    task automatic require_positive(input string name, input real value);
        if (!(value > 0.0 && value < 1.0e300))
            $fatal(1, "kadro_model: %s = %g, but it must be positive and come from the block runs at the corner",
                   name, value);
    endtask

    task automatic require_finite(input string name, input real value);
        if (!(value > -1.0e300 && value < 1.0e300))
            $fatal(1, "kadro_model: %s = %g, but it must be a number from the block runs at the corner", name, value);
    endtask

    initial begin
        require_positive("R_OPEN", R_OPEN);
        require_positive("R_BIT0", R_BIT0);
        require_positive("R_BIT1", R_BIT1);
        require_positive("R_BIT2", R_BIT2);
        require_positive("R_BIT3", R_BIT3);
        require_positive("R_BIT4", R_BIT4);
        require_positive("R_BIT5", R_BIT5);
        require_positive("R_BIT6", R_BIT6);
        require_positive("R_BIT7", R_BIT7);
        require_positive("R at code 255", resistance(8'd255));
        require_positive("VGS1_OPEN", VGS1_OPEN);
        require_positive("VGS1_SWING", VGS1_SWING);
        require_positive("VTRIP_OPEN", VTRIP_OPEN);
        require_positive("MIRROR", MIRROR);
        require_positive("CRAMP", CRAMP);
        require_positive("SLOPE_LOW", SLOPE_LOW);
        require_positive("SLOPE_MID", SLOPE_MID);
        require_positive("SLOPE_HIGH", SLOPE_HIGH);
        require_finite("STEP_LOW", STEP_LOW);
        require_finite("STEP_MID", STEP_MID);
        require_finite("STEP_HIGH", STEP_HIGH);
        require_positive("DELAY_LOW", DELAY_LOW);
        require_positive("DELAY_MID", DELAY_MID);
        require_positive("DELAY_HIGH", DELAY_HIGH);
        require_positive("REF_START", REF_START);
        if (!(SLOPE_LOW < SLOPE_MID && SLOPE_MID < SLOPE_HIGH))
            $fatal(1, "kadro_model: the slopes %g, %g, %g V/s do not increase", SLOPE_LOW, SLOPE_MID, SLOPE_HIGH);

        // extended along a steep segment, the delay or the start step can leave its range
        for (int code = 0; code < 256; code++) begin
            if (!(at_slope(slope_at(resistance(code)), DELAY_LOW, DELAY_MID, DELAY_HIGH) > 0.0))
                $fatal(1, "kadro_model: the detector delay at code %0d comes out as %g s", code,
                       at_slope(slope_at(resistance(code)), DELAY_LOW, DELAY_MID, DELAY_HIGH));
            if (!(at_slope(slope_at(resistance(code)), STEP_LOW, STEP_MID, STEP_HIGH) < vtrip_at(resistance(code))))
                $fatal(1, "kadro_model: the start step at code %0d reaches the trip", code);
        end
    end

    // present code
    task automatic follow_trim;
        if ($isunknown(trim))
            $fatal(1, "kadro_model: trim is %b while the oscillator runs", trim);
        running_code = trim;
        r = resistance(running_code);
        vgs1 = vgs1_at(r);
        vtrip = vtrip_at(r);
        icharge = MIRROR * vgs1 / r;
        slope = icharge / CRAMP;
    endtask

    // the active capacitor, brought up to the present time along the slope
    task automatic charge;
        v_ramp = v_ramp + slope * ($realtime - updated_at) / NS;
        updated_at = $realtime;
    endtask

    // returns at until_ns or at a change of trim, whichever comes first
    task automatic wait_until(input real until_ns);
        fork
            #(until_ns - $realtime);
            @(trim);
        join_any
        disable fork;
    endtask

    // A change of code moves the charge current and the trip at once, so the trip is timed
    // again from the ramp's present voltage.
    task automatic ramp_to_trip;
        trip_at = $realtime + (vtrip > v_ramp ? (vtrip - v_ramp) / slope * NS : 0.0);
        while (trip_at - $realtime > RESOLUTION_NS / 2) begin
            wait_until(trip_at);
            charge();
            if (trim !== running_code) begin
                follow_trim();
                trip_at = $realtime + (vtrip > v_ramp ? (vtrip - v_ramp) / slope * NS : 0.0);
            end
        end
    endtask

    // Swap times are kept in real nanoseconds, so each edge lands within half a picosecond
    // of its ideal time.
    always begin : oscillate
        running = 1'b0;
        osc = 1'b0;
        ref_ok = 1'b0;
        v_ramp = 0.0;
        wait (enabled);

        #(REF_START * NS);
        ref_ok = 1'b1;

        // the first ramp starts from zero
        follow_trim();
        updated_at = $realtime;
        running = 1'b1;
        forever begin
            ramp_to_trip();

            // The delay is the one at the slope that trips the detector. The ramp goes on
            // rising through it, at whatever slope the code sets.
            delay = at_slope(slope, DELAY_LOW, DELAY_MID, DELAY_HIGH);
            swap_at = trip_at + delay * NS;
            while (swap_at - $realtime > RESOLUTION_NS / 2) begin
                wait_until(swap_at);
                charge();
                if (trim !== running_code)
                    follow_trim();
            end

            // swap; the fresh ramp starts from the charge that ichg brings
            osc = !osc;
            v_ramp = at_slope(slope, STEP_LOW, STEP_MID, STEP_HIGH);
            updated_at = $realtime;
        end
    end

    // capacitor voltages for the waveform viewer
    always #(TICK_NS) begin
        v_c1 = running && !osc ? v_ramp + slope * ($realtime - updated_at) / NS : 0.0;
        v_c2 = running && osc ? v_ramp + slope * ($realtime - updated_at) / NS : 0.0;
    end

    // power-down and supply loss hold every node
    always @(negedge enabled)
        disable oscillate;

endmodule

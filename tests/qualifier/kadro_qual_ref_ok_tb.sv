`timescale 1ns / 1ps

module kadro_qual_ref_ok_tb;

    localparam real HALF = 5000.0;
    localparam real STOP_DELAY = 2.0;
    localparam real DIP = 300.0;
    localparam real SETTLE = 0.01;

    logic rst_n = 1'b1;
    logic pd = 1'b1;
    logic ref_ok = 1'b1;
    logic osc = 1'b0;
    logic osc_en;
    logic clk;
    logic ready;

    kadro_qual dut (.*);

    // checks, from once the power-on reset has set every register
    logic armed = 1'b0;
    integer failures = 0;
    integer wakes = 0;
    integer ready_falls = 0;
    integer rises_since_restart = 0;
    integer falls_since_ref = 0;
    real osc_fall_time = -1.0;
    real clk_rise_time = 0.0;

    `include "oscillator_stimulus.svh"

    // a wake or a rise of ref_ok restarts the count
    always @(posedge osc_en)
        rises_since_restart = 0;

    always @(ref_ok) begin
        falls_since_ref = 0;
        if (ref_ok)
            rises_since_restart = 0;
    end

    always @(posedge osc)
        rises_since_restart = rises_since_restart + 1;

    always @(negedge osc) begin
        osc_fall_time = $realtime;
        falls_since_ref = falls_since_ref + 1;
    end

    always @(posedge ready) begin
        wakes = wakes + 1;
        if (rises_since_restart != 4)
            fail($sformatf("ready rose after %0d rising edges of osc since the count restarted, not 4",
                           rises_since_restart));
        if ($realtime != osc_fall_time)
            fail("ready rose apart from a falling edge of osc");
    end

    // rst_n clears at once, so only falls with rst_n high are judged
    always @(negedge ready) if (armed) begin
        ready_falls = ready_falls + 1;
        if (rst_n) begin
            if ($realtime != osc_fall_time)
                fail("ready fell apart from a falling edge of osc");
            else if (falls_since_ref != 1)
                fail($sformatf("ready fell at falling edge %0d of osc after ref_ok last moved, not the first",
                               falls_since_ref));
        end
    end

    always @(posedge clk)
        clk_rise_time = $realtime;

    always @(negedge clk)
        if (rst_n) begin
            if (osc)
                fail("clk fell while osc is high");
            if ($realtime - clk_rise_time < HALF)
                fail($sformatf("clk pulse of %0.1f ns, shorter than the high phase of osc",
                               $realtime - clk_rise_time));
        end

    // stimulus helpers

    task automatic dip_ref_ok;
        ref_ok = 1'b0;
        #(DIP) ref_ok = 1'b1;
    endtask

    task automatic expect_ready_falls(input integer count);
        if (ready_falls != count)
            fail($sformatf("ready fell %0d times, expected %0d", ready_falls, count));
    endtask

    task automatic hold_stopped(input string level);
        stalled = 1'b1;
        ref_ok = 1'b0;
        #(10 * HALF);
        if (ready !== 1'b1)
            fail({"ready low before rst_n, with osc stopped ", level, " and ref_ok low"});
        if (osc_en !== 1'b1)
            fail({"osc_en low before rst_n, with osc stopped ", level, " and ref_ok low"});
    endtask

    task automatic reset_and_wake;
        rst_n = 1'b0;
        #(SETTLE);
        if (ready !== 1'b0 || clk !== 1'b0 || osc_en !== 1'b0)
            fail($sformatf("osc_en, clk, ready are %b%b%b at once after rst_n fell, not 000", osc_en, clk, ready));
        #1000 stalled = 1'b0;
        ref_ok = 1'b1;
        #1000 rst_n = 1'b1;
        @(posedge ready);
    endtask

    initial begin
        // power-on reset through an edge, then a wake
        #10 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        armed = 1'b1;
        #1000 pd = 1'b0;
        @(posedge ready);
        expect_wakes(1);

        // dip 30% into a high phase, osc running on
        wait_rising_edges(2);
        #(0.3 * HALF) dip_ref_ok;
        @(posedge ready);
        expect_ready_falls(1);
        expect_wakes(2);

        // dip inside a low phase, osc running on
        wait_rising_edges(1);
        @(negedge osc);
        #(0.5 * HALF - 0.5 * DIP) dip_ref_ok;
        @(posedge ready);
        expect_ready_falls(2);
        expect_wakes(3);

        // ref_ok low held, osc stopped high
        wait_rising_edges(2);
        #(0.3 * HALF) hold_stopped("high");
        reset_and_wake;
        expect_ready_falls(3);
        expect_wakes(4);

        // ref_ok low held, osc stopped low
        @(negedge osc);
        #(0.3 * HALF) hold_stopped("low");
        reset_and_wake;
        expect_ready_falls(4);
        expect_wakes(5);

        report;
    end

endmodule

`timescale 1ns / 1ps

module kadro_qual_wake_tb;

    localparam real HALF = 5000.0;
    localparam real STOP_DELAY = 2.0;

    logic rst_n = 1'b1;
    logic pd = 1'b1;
    logic ref_ok = 1'b1;
    logic osc = 1'b0;
    logic osc_en;
    logic clk;
    logic ready;

    kadro_qual dut (.*);

    // checks
    integer failures = 0;
    integer wakes = 0;
    integer edges_since_enable = 0;
    integer clk_after_shutdown = 0;
    integer ready_falls_left = -1;
    real clk_rise_time = 0.0;
    logic shut_down = 1'b0;
    logic stopped = 1'b0;

    `include "oscillator_stimulus.svh"

    always @(posedge osc_en)
        edges_since_enable = 0;

    always @(posedge osc)
        edges_since_enable = edges_since_enable + 1;

    always @(posedge ready) begin
        wakes = wakes + 1;
        if (edges_since_enable != 4)
            fail($sformatf("ready rose after %0d rising edges of osc since enable, not 4", edges_since_enable));
        if (osc)
            fail("ready rose while osc is high");
    end

    always @(negedge ready)
        if (osc)
            fail("ready fell while osc is high");

    always @(posedge clk) begin
        clk_rise_time = $realtime;
        if (stopped)
            clk_after_shutdown = clk_after_shutdown + 1;
    end

    always @(negedge clk)
        if ($realtime - clk_rise_time < 0.8 * HALF)
            fail($sformatf("clk pulse of %0.1f ns, under 40%% of the period", $realtime - clk_rise_time));

    // ready must fall by the second falling edge of osc after pd rises
    always @(negedge osc)
        if (ready_falls_left > 0) begin
            ready_falls_left = ready_falls_left - 1;
            if (ready_falls_left == 0 && ready)
                fail("ready still high at the second falling edge of osc after pd rose");
        end

    always @(negedge ready)
        if (shut_down) begin
            ready_falls_left = -1;
            stopped = 1'b1;
        end

    // stimulus helpers

    task automatic shut_down_now;
        shut_down = ready;
        ready_falls_left = ready ? 2 : -1;
        pd = 1'b1;
    endtask

    task automatic wake_up;
        shut_down = 1'b0;
        stopped = 1'b0;
        pd = 1'b0;
    endtask

    task automatic expect_stopped(input string phase);
        #(6 * HALF);
        if (ready)
            fail({"ready still high after shut-down ", phase});
        if (clk_after_shutdown != 0)
            fail($sformatf("%0d clk pulses after shut-down %s", clk_after_shutdown, phase));
    endtask

    initial begin
        // power-on reset through an edge, then a plain wake
        #10 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        #1000 wake_up;
        @(posedge ready);
        expect_wakes(1);

        // shut-down 10% into a high phase after ready
        wait_rising_edges(2);
        #(0.1 * HALF) shut_down_now;
        expect_stopped("in a high phase");

        // pd high for 30 us, 1 us into a low phase after three rising edges
        #(4 * HALF) wake_up;
        wait_rising_edges(3);
        @(negedge osc);
        #1000 shut_down_now;
        #30000 wake_up;
        @(posedge ready);
        expect_wakes(2);

        // the same with a 50 ns pulse
        #(4 * HALF) shut_down_now;
        #(4 * HALF) wake_up;
        wait_rising_edges(3);
        @(negedge osc);
        #1000 shut_down_now;
        #50 wake_up;
        @(posedge ready);
        expect_wakes(3);

        // pd high for 30 us, 1 us into a high phase after two rising edges
        #(4 * HALF) shut_down_now;
        #(4 * HALF) wake_up;
        wait_rising_edges(2);
        #1000 shut_down_now;
        #30000 wake_up;
        @(posedge ready);
        expect_wakes(4);

        // shut-down in a low phase after ready
        @(negedge osc);
        #(0.5 * HALF) shut_down_now;
        expect_stopped("in a low phase");

        report;
    end

endmodule

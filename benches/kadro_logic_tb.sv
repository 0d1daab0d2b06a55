`timescale 1ns / 1ps

`include "kadro_model_parameters.svh"

module kadro_logic_tb #(
    `KADRO_MODEL_PARAMETERS,
    parameter logic [7:0] TRIM = 8'bx
);

    localparam real NS = 1.0e9;
    localparam real SETTLE_NS = 0.001;
    localparam integer DUTY_CYCLES = 1000;
    localparam integer WAKE_LIMIT_CYCLES = 8;
    localparam real MIN_SHARE = 0.4;
    localparam real MAX_SHARE = 0.6;
    localparam real REF_DIP_NS = 300.0;

    logic rst_n;
    logic pd;
    logic VDDA;
    logic VSSA;
    logic osc;
    wire  ref_ok;
    logic osc_en;
    logic clk;
    logic ready;

    kadro_model #(
        `KADRO_MODEL_OVERRIDES
    ) model (.VDDA, .VSSA, .en(osc_en), .trim(TRIM), .osc, .ref_ok);

    kadro_qual dut (.*);

    // failures and checks
    integer failures = 0;
    integer checks = 0;

    task automatic check(input logic condition, input string what);
        checks = checks + 1;
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic report;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
    endtask

    // state of the run
    real settled_period = 0.0;
    real pd_rise_at = 0.0;
    logic shutdown_pending = 1'b0;
    logic abort_pending = 1'b0;
    logic ref_dropped = 1'b0;
    integer falls_since_pd = 0;
    integer falls_since_ref = 0;
    integer rises_since_wake = 0;
    integer osc_edges = 0;
    integer wakes = 0;
    integer clk_pulses = 0;

    function automatic real share(input real length);
        return length / settled_period;
    endfunction

    function automatic logic within_duty(input real length);
        return settled_period > 0.0 && share(length) >= MIN_SHARE && share(length) <= MAX_SHARE;
    endfunction

    // Each time step is judged 1 ps after it starts, on settled values, so the order in which
    // the simulator runs the events of one step cannot pass or fail a check.
    logic osc_was;
    logic clk_was;
    logic ready_was;
    logic osc_en_was;
    logic ref_ok_was;
    real step_at;
    real osc_rise_at = 0.0;
    real second_rise_at = 0.0;
    real clk_rise_at = 0.0;
    real clk_fall_at = -1.0;
    integer clk_edges = 0;
    integer clk_rises = 0;

    always @(posedge clk)
        clk_edges = clk_edges + 1;

    always begin
        @(osc, clk, ready, osc_en, ref_ok);
        step_at = $realtime;
        #(SETTLE_NS);
        judge_step();
        osc_was = osc;
        clk_was = clk;
        ready_was = ready;
        osc_en_was = osc_en;
        ref_ok_was = ref_ok;
    end

    task automatic judge_step;
        logic osc_rose;
        logic osc_fell;
        logic osc_low;
        real high_phase;

        osc_rose = osc_was === 1'b0 && osc === 1'b1;
        osc_fell = osc_was === 1'b1 && osc === 1'b0;
        high_phase = step_at - osc_rise_at;

        // A fall of osc that cuts a high phase short is no low phase: ready must not move with it.
        osc_low = osc === 1'b0
            && (osc_was === 1'b0 || (osc_fell && settled_period > 0.0 && share(high_phase) >= MIN_SHARE));

        // wakes and the settled period
        if ((osc_en_was === 1'b0 && osc_en === 1'b1) || (ref_ok_was === 1'b0 && ref_ok === 1'b1))
            rises_since_wake = 0;
        if (osc_rose || osc_fell)
            osc_edges = osc_edges + 1;
        if (osc_rose) begin
            rises_since_wake = rises_since_wake + 1;
            osc_rise_at = step_at;
            if (rises_since_wake == 2)
                second_rise_at = step_at;
            if (rises_since_wake == 4 && settled_period == 0.0) begin
                settled_period = (step_at - second_rise_at) / 2.0;
                $display("settled_period_ns = %0.3f", settled_period);
            end
        end
        if (osc_fell && shutdown_pending)
            falls_since_pd = falls_since_pd + 1;

        // ref_ok reaches ready only through the first falling edge of osc after it moves
        if (ref_ok_was !== ref_ok)
            falls_since_ref = 0;
        if (ref_ok_was === 1'b1 && ref_ok !== 1'b1 && ready_was === 1'b1)
            ref_dropped = 1'b1;
        if (osc_fell)
            falls_since_ref = falls_since_ref + 1;

        // ready
        if (ready_was === 1'b0 && ready === 1'b1) begin
            wakes = wakes + 1;
            check(rises_since_wake == 4,
                  $sformatf("ready rose after %0d rising edges of osc since the wake, not 4", rises_since_wake));
            check(osc_fell && osc_low, "ready rose other than at a falling edge of osc that ends a whole phase");
        end
        if (ready_was === 1'b1 && ready !== 1'b1 && !abort_pending) begin
            check(osc_low, "ready fell while osc was high");
            check(shutdown_pending || ref_dropped, "ready fell with pd low, ref_ok high and no reset");
            if (shutdown_pending)
                check(osc_fell && step_at > pd_rise_at && falls_since_pd == 1,
                      $sformatf("ready fell %0.1f ns after pd rose, not at the first falling edge of osc after it",
                                step_at - pd_rise_at));
            else if (ref_dropped)
                check(osc_fell && falls_since_ref == 1,
                      "ready fell other than at the first falling edge of osc after ref_ok last moved");
        end

        // clk
        if (clk_was === 1'b0 && clk === 1'b1) begin
            clk_rises = clk_rises + 1;
            check(osc_rose, "clk rose apart from a rise of osc");
            check(ready_was === 1'b1, "clk pulse before ready");
            if (clk_fall_at >= 0.0)
                check(within_duty(step_at - clk_fall_at),
                      $sformatf("clk low for %0.1f ns between pulses, %0.1f%% of the settled period",
                                step_at - clk_fall_at, 100.0 * share(step_at - clk_fall_at)));
            clk_rise_at = step_at;
        end
        if (clk_was === 1'b1 && clk !== 1'b1) begin
            check(osc_fell, "clk fell apart from a fall of osc");
            if (!abort_pending) begin
                clk_pulses = clk_pulses + 1;
                check(within_duty(step_at - clk_rise_at),
                      $sformatf("clk high for %0.1f ns, %0.1f%% of the settled period",
                                step_at - clk_rise_at, 100.0 * share(step_at - clk_rise_at)));
            end
            clk_fall_at = ready === 1'b1 && !abort_pending ? step_at : -1.0;
        end
        if (clk_edges != clk_rises) begin
            check(1'b0, "clk pulse of zero width");
            clk_rises = clk_edges;
        end
        if (ready_was === 1'b1 && ready !== 1'b1) begin
            shutdown_pending = 1'b0;
            abort_pending = 1'b0;
            ref_dropped = 1'b0;
        end
        if (ready !== 1'b1)
            clk_fall_at = -1.0;
    endtask

    // stimulus helpers
    task automatic expect_quiet(input string what);
        check(osc_en === 1'b0, {"osc_en high ", what});
        check(osc === 1'b0, {"osc high ", what});
        check(ready === 1'b0, {"ready high ", what});
        check(clk === 1'b0, {"clk high ", what});
    endtask

    task automatic wait_ready(input string what);
        integer falls;
        falls = 0;
        while (ready !== 1'b1 && falls < WAKE_LIMIT_CYCLES) begin
            @(negedge osc);
            #(2.0 * SETTLE_NS);
            falls = falls + 1;
        end
        check(ready === 1'b1, $sformatf("no ready within %0d cycles %s", WAKE_LIMIT_CYCLES, what));
    endtask

    task automatic wait_ready_low(input string what);
        integer falls;
        falls = 0;
        while (ready === 1'b1 && falls < WAKE_LIMIT_CYCLES) begin
            @(negedge osc);
            #(2.0 * SETTLE_NS);
            falls = falls + 1;
        end
        check(ready !== 1'b1, $sformatf("ready still high after %0d cycles %s", WAKE_LIMIT_CYCLES, what));
    endtask

    task automatic wake_up(input string what);
        pd = 1'b0;
        wait_ready(what);
    endtask

    task automatic rising_edges(input integer count);
        repeat (count) @(posedge osc);
    endtask

    task automatic shut_down(input string what);
        integer edges;
        shutdown_pending = 1'b1;
        falls_since_pd = 0;
        pd_rise_at = $realtime;
        pd = 1'b1;
        #(3.0 * settled_period);
        check(!shutdown_pending, {"ready still high three periods after pd rose ", what});
        expect_quiet({"three periods after pd rose ", what});
        edges = osc_edges;
        #(2.0 * settled_period);
        check(osc_edges == edges, {"osc still running after shut-down ", what});
    endtask

    task automatic pd_during_count(input string what, input real high_ns);
        pd = 1'b1;
        #(SETTLE_NS);
        expect_quiet({"at once after pd rose during the count ", what});
        #(high_ns);
        wake_up({"after pd rose during the count ", what});
    endtask

    // The model cannot drop ref_ok alone, so the bench forces the net between them: a dip of
    // the reference that the oscillator rides through.
    task automatic dip_ref_ok(input string what);
        force ref_ok = 1'b0;
        #(REF_DIP_NS);
        release ref_ok;
        wait_ready_low({"after a ref_ok dip ", what});
        wait_ready({"after a ref_ok dip ", what});
    endtask

    task automatic check_wakes(input integer count);
        check(wakes == count, $sformatf("%0d wakes reached ready, expected %0d", wakes, count));
    endtask

    initial begin
        VDDA = 1'b1;
        VSSA = 1'b0;
        pd = 1'b1;

        // wake from reset
        #10 rst_n = 1'b0;
        #(SETTLE_NS);
        expect_quiet("in reset");
        #1000 rst_n = 1'b1;
        #1000;
        expect_quiet("after reset with pd high");
        wake_up("from reset");
        check(settled_period > 0.0, "no settled period from the first wake");
        check_wakes(1);

        // shut-down after ready, high phase, then re-enable
        rising_edges(2);
        #(0.05 * settled_period) shut_down("10% into a high phase after ready");
        wake_up("after a shut-down in a high phase");
        check_wakes(2);

        // shut-down after ready, low phase
        @(negedge osc);
        #(0.25 * settled_period) shut_down("halfway through a low phase after ready");

        // pd during the count, high phase
        pd = 1'b0;
        rising_edges(2);
        #(0.15 * settled_period) pd_during_count("30% into a high phase", 3.0 * settled_period);
        check_wakes(3);

        // pd during the count, low phase
        shut_down("just after ready");
        pd = 1'b0;
        rising_edges(3);
        @(negedge osc);
        #(0.25 * settled_period) pd_during_count("halfway through a low phase", 3.0 * settled_period);
        check_wakes(4);

        // pd during the count, 50 ns pulse
        shut_down("again just after ready");
        pd = 1'b0;
        rising_edges(3);
        @(negedge osc);
        #1000 pd_during_count("as a 50 ns pulse", 50.0);
        check_wakes(5);

        // ref_ok dips while osc runs on
        rising_edges(2);
        #(0.15 * settled_period) dip_ref_ok("30% into a high phase");
        check_wakes(6);
        @(negedge osc);
        #(0.25 * settled_period - 0.5 * REF_DIP_NS) dip_ref_ok("halfway through a low phase");
        check_wakes(7);

        // supply lost while running, high phase
        // The model stops osc low and drops ref_ok in the same instant, which cuts the clk pulse
        // and races the sample, so ready may fall there or hold until osc runs again.
        rising_edges(2);
        #(0.15 * settled_period);
        abort_pending = 1'b1;
        VDDA = 1'b0;
        #(2.0 * SETTLE_NS);
        abort_pending = 1'b0;
        check(ref_ok === 1'b0, "ref_ok high at once after VDDA fell");
        check(osc === 1'b0 && clk === 1'b0, "osc or clk high at once after VDDA fell");
        #(3.0 * settled_period) VDDA = 1'b1;
        wait_ready_low("after the supply came back");
        wait_ready("after the supply came back");
        check_wakes(8);

        // reset while running, high phase
        rising_edges(2);
        #(0.15 * settled_period);
        abort_pending = 1'b1;
        rst_n = 1'b0;
        #(2.0 * SETTLE_NS);
        expect_quiet("at once after rst_n fell while running");
        check(!abort_pending, "ready did not fall with rst_n");
        #1000 rst_n = 1'b1;
        wait_ready("after a reset while running");
        check_wakes(9);

        // duty over a long run, then shut-down
        clk_pulses = 0;
        repeat (DUTY_CYCLES) @(negedge clk);
        #(0.25 * settled_period) shut_down("after the long run");
        check(clk_pulses >= DUTY_CYCLES, $sformatf("%0d clk pulses judged in the long run", clk_pulses));
        check_wakes(9);

        report();
        $finish;
    end

    // The limit counts periods of the model's own equation and reference start-ups.
    initial begin
        #1;
        #((DUTY_CYCLES + 400) * 2.0 * model.HALF_PERIOD * NS + 20.0 * REF_START * NS);
        check(1'b0, "time-out before the last case ended");
        report();
        $finish;
    end

endmodule

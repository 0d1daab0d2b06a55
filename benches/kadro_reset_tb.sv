`timescale 1ns / 1ps

module kadro_reset_tb;

    localparam real HALF = 5000.0;
    localparam real SETTLE_NS = 0.001;

    // no initial values: inputs start unknown, and rst_n must fall through an edge
    logic rst_n;
    logic pd;
    logic osc;
    logic ref_ok;
    logic osc_en;
    logic clk;
    logic ready;

    kadro_qual dut (.*);

    integer unknown_outputs = 0;
    integer checks = 0;
    logic judging = 1'b0;

    task automatic judge(input string name, input logic value);
        checks = checks + 1;
        if ($isunknown(value)) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN at %0.3f us: %s = %b", $realtime / 1000.0, name, value);
        end
    endtask

    task automatic judge_outputs;
        judge("osc_en", osc_en);
        judge("clk", clk);
        judge("ready", ready);
    endtask

    // every change after the reset edge, on settled values
    always begin
        @(rst_n, pd, osc, ref_ok, osc_en, clk, ready);
        #(SETTLE_NS);
        if (judging)
            judge_outputs();
    end

    // free-running osc, from unknown
    initial begin
        #300 osc = 1'b0;
        forever #(HALF) osc = !osc;
    end

    initial begin
        #100 rst_n = 1'b0;
        #(SETTLE_NS);
        judging = 1'b1;
        judge_outputs();

        // pd high through the reset and after it
        #100 pd = 1'b1;
        ref_ok = 1'b1;
        #800 rst_n = 1'b1;
        repeat (5) @(posedge osc);

        // wake, run, shut down
        pd = 1'b0;
        repeat (10) @(posedge osc);
        pd = 1'b1;
        repeat (5) @(posedge osc);
        #(SETTLE_NS);
        judge_outputs();

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

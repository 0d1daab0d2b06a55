// oscillator: starts low, first edge a full half period after enable,
// back to low a gate delay after enable falls; a stall holds its level
integer generation = 0;
logic stalled = 1'b0;

task automatic run_oscillator(input integer mine);
    while (mine == generation) begin
        #(HALF);
        if (mine == generation && !stalled)
            osc = !osc;
    end
endtask

always @(osc_en) begin
    generation = generation + 1;
    if (osc_en)
        fork
            run_oscillator(generation);
        join_none
    else
        osc <= #(STOP_DELAY) 1'b0;
end

task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
endtask

task automatic wait_rising_edges(input integer count);
    repeat (count) @(posedge osc);
endtask

task automatic expect_wakes(input integer count);
    if (wakes != count)
        fail($sformatf("%0d wakes reached ready, expected %0d", wakes, count));
endtask

task automatic report;
    $display("wakes = %0d", wakes);
    $display("failures = %0d", failures);
    $finish;
endtask

// a wake that never reaches ready stops the run
initial begin
    #1000000;
    fail("time-out before the last case ended");
    report;
end

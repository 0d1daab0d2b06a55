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

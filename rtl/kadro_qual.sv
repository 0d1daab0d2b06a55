module kadro_qual (
    input  logic rst_n,
    input  logic pd,
    input  logic osc,
    input  logic ref_ok,
    output logic osc_en,
    output logic clk,
    output logic ready
);

    logic       clear_n;
    logic       running;
    logic       ready_clear_n;
    logic       count_clear_n;
    logic [2:0] count;
    logic       counted;

    assign clear_n = rst_n & ref_ok;

    // shut-down sample
    always_ff @(negedge osc or negedge clear_n) begin
        if (!clear_n)
            running <= 1'b0;
        else
            running <= !pd;
    end

    // pd low releases the count at once, since osc is still held low then.
    // Once ready is up, pd high reaches ready only through running, so ready
    // falls while osc is low and the last clk pulse is whole.
    assign ready_clear_n = clear_n & (running | !pd);

    // Before ready, pd high clears the count at once. osc_en drops with pd,
    // so no falling edge of osc may come to sample it, and a wake that
    // follows must count four cycles afresh.
    assign count_clear_n = ready_clear_n & !(pd & !ready);

    // four rising edges
    always_ff @(posedge osc or negedge count_clear_n) begin
        if (!count_clear_n)
            count <= 3'd0;
        else if (!counted)
            count <= count + 3'd1;
    end

    assign counted = count[2];

    // ready latch, open while osc is low
    always_latch begin
        if (!ready_clear_n)
            ready = 1'b0;
        else if (!osc)
            ready = counted;
    end

    assign clk    = osc & ready;
    assign osc_en = rst_n & (!pd | ready);

endmodule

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
    // pd high reaches the count only through running, so ready falls while
    // osc is low and the last clk pulse is whole.
    assign count_clear_n = clear_n & (running | !pd);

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
        if (!count_clear_n)
            ready = 1'b0;
        else if (!osc)
            ready = counted;
    end

    assign clk    = osc & ready;
    assign osc_en = rst_n & (!pd | ready);

endmodule

module kadro_qual (
    input  logic rst_n,
    input  logic pd,
    input  logic osc,
    input  logic ref_ok,
    output logic osc_en,
    output logic clk,
    output logic ready
);

    logic       count_clear_n;
    logic [2:0] count;
    logic       counted;

    // ref_ok low clears the count at once. pd high clears it while ready is
    // low: before ready at once, since osc_en drops with pd and no falling
    // edge of osc may come, and after ready once the falling-edge sample has
    // dropped ready. A wake releases it at once, while osc is still held low.
    assign count_clear_n = rst_n & ref_ok & !(pd & !ready);

    // four rising edges
    always_ff @(posedge osc or negedge count_clear_n) begin
        if (!count_clear_n)
            count <= 3'd0;
        else if (!counted)
            count <= count + 3'd1;
    end

    assign counted = count[2];

    // Ready is the shut-down sample: pd and a cleared count reach it only on a
    // falling edge of osc, so it changes while osc is low and no clk pulse is
    // cut. An oscillator that has stopped holds it until rst_n.
    always_ff @(negedge osc or negedge rst_n) begin
        if (!rst_n)
            ready <= 1'b0;
        else
            ready <= counted & !pd;
    end

    assign clk    = osc & ready;
    assign osc_en = rst_n & (!pd | ready);

endmodule

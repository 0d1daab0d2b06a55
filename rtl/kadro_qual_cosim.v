// vlnggen orders ports by its own rule, so the qualifier is passed to
// d_cosim as one input vector and one output vector.
module kadro_qual_cosim (
    input  wire [3:0] digital_in,
    output wire [2:0] digital_out
);

    wire osc_en;
    wire clk;
    wire ready;

    kadro_qual qual (
        .rst_n  (digital_in[3]),
        .pd     (digital_in[2]),
        .osc    (digital_in[1]),
        .ref_ok (digital_in[0]),
        .osc_en (osc_en),
        .clk    (clk),
        .ready  (ready)
    );

    assign digital_out = {osc_en, clk, ready};

endmodule

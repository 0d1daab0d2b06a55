`timescale 1ns / 1ps

module kadro_qual_pd_sweep_tb;

    localparam real HALF = 5000.0;
    localparam real STOP_DELAY = 2.0;
    localparam real SPAN = 30.0;
    localparam real STEP = 1.0;
    localparam real CHECK_DELAY = 0.01;
    localparam real POINT_TIMEOUT = 40 * HALF;
    localparam integer FAMILIES = 4;

    logic rst_n;
    logic pd;
    logic ref_ok;
    logic osc;
    wire  osc_en;
    wire  clk;
    wire  ready;

    kadro_qual dut (
        .rst_n (rst_n),
        .pd    (pd),
        .osc   (osc),
        .ref_ok(ref_ok),
        .osc_en(osc_en),
        .clk   (clk),
        .ready (ready)
    );

    // families: the edge that pd's rise is swept across, in half periods after enable
    function automatic string family_name(input integer family);
        case (family)
            0: return "shut_down_fall";
            1: return "shut_down_rise";
            2: return "abort_fall";
            default: return "abort_rise";
        endcase
    endfunction

    function automatic integer family_edge(input integer family);
        case (family)
            0: return 12;
            1: return 11;
            2: return 8;
            default: return 7;
        endcase
    endfunction

    // oscillator: starts low, first edge a full half period after enable,
    // back to low a gate delay after enable falls
    integer generation = 0;
    real enable_time = 0.0;

    task automatic run_oscillator(input integer mine);
        while (mine == generation) begin
            #(HALF);
            if (mine == generation)
                osc = !osc;
        end
    endtask

    always @(osc_en) begin
        generation = generation + 1;
        if (osc_en === 1'b1) begin
            enable_time = $realtime;
            fork
                run_oscillator(generation);
            join_none
        end else
            osc <= #(STOP_DELAY) 1'b0;
    end

    // checks
    integer family = 0;
    real offset = 0.0;
    integer failures = 0;
    integer family_failures [FAMILIES];
    integer family_points [FAMILIES];
    integer family_ready_rose [FAMILIES];
    real family_shortest [FAMILIES];
    real shortest_clk = -1.0;
    integer unknown_outputs = 0;
    integer points = 0;
    logic armed = 1'b0;
    logic stopping = 1'b0;
    logic ready_low_seen = 1'b0;
    logic ready_rose = 1'b0;
    integer falls_since_pd = 0;
    integer edges_since_enable = 0;
    real clk_rise_time = 0.0;
    real ready_rise_time = 0.0;

    task automatic fail(input string message);
        failures = failures + 1;
        family_failures[family] = family_failures[family] + 1;
        $display("FAIL %s offset %0.1f ns at %0.3f us: %s", family_name(family), offset, $realtime / 1000.0, message);
    endtask

    // a reduction gives x where any bit is x or z
    always @(osc_en or clk or ready)
        if (armed && (^{osc_en, clk, ready}) === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            fail($sformatf("outputs osc_en, clk, ready are %b%b%b", osc_en, clk, ready));
        end

    always @(posedge osc_en)
        edges_since_enable = 0;

    always @(posedge osc)
        edges_since_enable = edges_since_enable + 1;

    // the pulse checks start once the power-on reset has set every register
    always @(posedge clk) if (armed) begin
        clk_rise_time = $realtime;
        if (stopping && ready_low_seen)
            fail("clk pulse after ready fell");
    end

    always @(negedge clk) if (armed) begin
        if (shortest_clk < 0 || $realtime - clk_rise_time < shortest_clk)
            shortest_clk = $realtime - clk_rise_time;
        if (family_shortest[family] < 0 || $realtime - clk_rise_time < family_shortest[family])
            family_shortest[family] = $realtime - clk_rise_time;
        if ($realtime - clk_rise_time < 0.8 * HALF)
            fail($sformatf("clk pulse of %0.3f ns, under 40%% of the period", $realtime - clk_rise_time));
    end

    always @(posedge ready) if (armed) begin
        ready_rise_time = $realtime;
        ready_rose = 1'b1;
        if (edges_since_enable != 4)
            fail($sformatf("ready rose after %0d rising edges of osc since enable, not 4", edges_since_enable));
        if (osc)
            fail("ready rose while osc is high");
        if (stopping && ready_low_seen)
            fail("ready rose again after it fell with pd high");
    end

    always @(negedge ready) if (armed) begin
        if (osc)
            fail("ready fell while osc is high");
        if ($realtime - ready_rise_time < HALF)
            fail($sformatf("ready pulse of %0.3f ns, under a half period", $realtime - ready_rise_time));
        if (stopping)
            ready_low_seen = 1'b1;
    end

    // ready must be low by the second falling edge of osc after pd rises
    always @(negedge osc)
        if (stopping) begin
            #(CHECK_DELAY);
            falls_since_pd = falls_since_pd + 1;
            if (falls_since_pd == 2 && ready)
                fail("ready still high at the second falling edge of osc after pd rose");
        end

    // one point: a wake, then pd rises at the edge plus the offset
    task automatic run_point;
        real target;
        stopping = 1'b0;
        ready_low_seen = 1'b0;
        ready_rose = 1'b0;
        falls_since_pd = 0;
        pd = 1'b0;
        #(CHECK_DELAY);
        if (osc_en !== 1'b1)
            fail("osc_en did not rise with pd low");
        target = enable_time + family_edge(family) * HALF + offset;
        #(target - $realtime);
        stopping = 1'b1;
        ready_low_seen = !ready;
        pd = 1'b1;

        fork
            begin
                wait (osc_en === 1'b0 && ready === 1'b0 && osc === 1'b0);
                #(4 * HALF);
            end
            begin
                #(POINT_TIMEOUT);
                fail("the qualifier did not stop after pd rose");
            end
        join_any
        disable fork;

        if (ready !== 1'b0 || osc_en !== 1'b0 || clk !== 1'b0)
            fail($sformatf("outputs osc_en, clk, ready are %b%b%b after the stop, not 000", osc_en, clk, ready));
        points = points + 1;
        family_points[family] = family_points[family] + 1;
        if (ready_rose)
            family_ready_rose[family] = family_ready_rose[family] + 1;
    endtask

    initial begin
        for (int index = 0; index < FAMILIES; index++) begin
            family_failures[index] = 0;
            family_points[index] = 0;
            family_ready_rose[index] = 0;
            family_shortest[index] = -1.0;
        end

        // inputs through events, then the power-on reset through an edge
        rst_n = 1'b1;
        pd = 1'b1;
        ref_ok = 1'b1;
        osc = 1'b0;
        #10 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        #1000 armed = 1'b1;

        for (family = 0; family < FAMILIES; family++)
            for (offset = -SPAN; offset <= SPAN + STEP / 2; offset += STEP)
                run_point();
        family = 0;

        for (int index = 0; index < FAMILIES; index++)
            $display("family %s edge %0d points %0d failures %0d ready_rose %0d shortest_clk_ns %0.3f",
                     family_name(index), family_edge(index), family_points[index], family_failures[index],
                     family_ready_rose[index], family_shortest[index]);
        $display("span_ns = %0.3f", SPAN);
        $display("step_ns = %0.3f", STEP);
        $display("points = %0d", points);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("shortest_clk_ns = %0.3f", shortest_clk);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

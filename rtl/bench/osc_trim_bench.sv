// Self-checking testbench of osc_trim around a ring model whose frequency follows the code
`timescale 1ns / 1ps

module osc_trim_bench;

    localparam real REF_PERIOD_NS = 1.0e9 / 32768.0;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       osc     = 1'b0;
    logic [3:0] code;
    logic       done;

    // ring model: both-edge count per clk_ref period at each code is edges_at_8 * (13 + code) / 21
    real    edges_at_8  = 61.0;
    bit     ring_on     = 1'b1;
    bit     ref_on      = 1'b1;
    integer failures    = 0;
    integer cases       = 0;

    osc_trim dut (.clk_ref, .rst_n, .osc, .code, .done);

    // The always-on latches close on done, so the code must not move on the edge that raises done or
    // at any time while done is high. Checked a picosecond after the edge to avoid a race with the
    // code's own update in the same time step.
    realtime code_changed = -1.0;
    realtime done_rose    = -1.0;
    integer  late_changes = 0;

    always @(code) begin
        code_changed = $realtime;
        if (rst_n === 1'b1 && done === 1'b1) late_changes++;
    end

    always @(posedge done) begin
        done_rose = $realtime;
        #0.001;
        if (code_changed >= done_rose) late_changes++;
    end

    function automatic real edges_at(input int value);
        return edges_at_8 * (13.0 + value) / 21.0;
    endfunction

    function automatic int expected_code();
        int best = 0;
        for (int value = 0; value < 16; value++)
            if (edges_at(value) <= 62.0) best = value;
        return best;
    endfunction

    always begin
        if (ref_on) begin
            #(REF_PERIOD_NS / 2.0) clk_ref = 1'b1;
            #(REF_PERIOD_NS / 2.0) clk_ref = 1'b0;
        end else begin
            clk_ref = 1'b0;
            #1000;
        end
    end

    always begin
        if (ring_on) begin
            #(REF_PERIOD_NS / edges_at(code)) osc = ~osc;
        end else begin
            #100;
        end
    end

    task automatic restart(input real scale, input bit ring, input bit reference);
        rst_n      = 1'b0;
        edges_at_8 = scale;
        ring_on    = ring;
        ref_on     = reference;
        #2000;
        rst_n = 1'b1;
    endtask

    task automatic check(input string name, input logic [3:0] want_code, input logic want_done);
        cases++;
        if (code !== want_code || done !== want_done) begin
            failures++;
            $display("FAIL %s: code %b done %b, expected code %b done %b", name, code, done, want_code, want_done);
        end else begin
            $display("pass %s: code %b done %b", name, code, done);
        end
    endtask

    task automatic search_case(input string name, input real scale);
        restart(scale, 1'b1, 1'b1);
        #(8 * REF_PERIOD_NS);
        check(name, 4'(expected_code()), 1'b1);
    endtask

    initial begin
        // Thresholds just below and just above 62 edges, at several codes
        search_case("code 8 at 61.3 edges",  61.3);
        search_case("code 8 at 63.3 edges",  63.3);
        search_case("code 3 at 63.3 edges",  63.3 * 21.0 / 16.0);
        search_case("code 12 at 63.3 edges", 63.3 * 21.0 / 25.0);
        search_case("code 8 at 63.7 edges",  63.7);
        search_case("code 3 at 61.3 edges",  61.3 * 21.0 / 16.0);
        search_case("code 3 at 63.7 edges",  63.7 * 21.0 / 16.0);
        search_case("code 12 at 61.3 edges", 61.3 * 21.0 / 25.0);
        search_case("code 12 at 63.7 edges", 63.7 * 21.0 / 25.0);
        search_case("code 15 at 61.3 edges", 61.3 * 21.0 / 28.0);
        search_case("code 1 at 63.7 edges",  63.7 * 21.0 / 14.0);

        // just above the threshold right after a fall of the code (1000 to 0100, 1100 to 1010)
        search_case("code 4 at 63.3 edges after a fall",  63.3 * 21.0 / 17.0);
        search_case("code 4 at 63.7 edges after a fall",  63.7 * 21.0 / 17.0);
        search_case("code 10 at 63.3 edges after a fall", 63.3 * 21.0 / 23.0);
        search_case("code 10 at 63.7 edges after a fall", 63.7 * 21.0 / 23.0);
        search_case("slow ring ends at 1111", 30.0);
        search_case("fast ring ends at 0000", 120.0);

        // search time from reset release: a guard window, a window at 1000, and three more steps of
        // one and a half periods each
        restart(61.0, 1'b1, 1'b1);
        #(7.5 * REF_PERIOD_NS);
        check("done within 7.5 periods of reset", 4'(expected_code()), 1'b1);

        // a ring that starts late is not read as slow
        restart(61.0, 1'b0, 1'b1);
        #(4 * REF_PERIOD_NS);
        check("late ring holds 1000", 4'b1000, 1'b0);
        ring_on = 1'b1;
        #(8 * REF_PERIOD_NS);
        check("late ring then searches", 4'(expected_code()), 1'b1);

        // rst_n released long before the ring and the reference run
        restart(61.0, 1'b0, 1'b0);
        #(3 * REF_PERIOD_NS);
        ring_on = 1'b1;
        #(2 * REF_PERIOD_NS);
        ref_on = 1'b1;
        #(8 * REF_PERIOD_NS);
        check("early rst_n", 4'(expected_code()), 1'b1);

        // no clk_ref at all
        restart(61.0, 1'b1, 1'b0);
        #(10 * REF_PERIOD_NS);
        check("missing clk_ref holds 1000", 4'b1000, 1'b0);

        // the ring stops for a while in mid-search: that step repeats
        restart(61.0, 1'b1, 1'b1);
        #(2.5 * REF_PERIOD_NS);
        ring_on = 1'b0;
        #(2 * REF_PERIOD_NS);
        ring_on = 1'b1;
        #(9 * REF_PERIOD_NS);
        check("stalled ring mid-search", 4'(expected_code()), 1'b1);

        // the code holds once done, over many more reference periods
        #(20 * REF_PERIOD_NS);
        check("code holds after done", 4'(expected_code()), 1'b1);

        cases++;
        if (late_changes != 0) begin
            failures++;
            $display("FAIL code steady from the edge that raises done: %0d late code changes", late_changes);
        end else begin
            $display("pass code steady from the edge that raises done");
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Reset test of osc_trim: every register and input starts unknown, and no output bit may be X or Z after reset
`timescale 1ns / 1ps

module osc_trim_reset;

    localparam real REF_PERIOD_NS = 1.0e9 / 32768.0;
    localparam real SAMPLE_NS     = 50.0;
    localparam real RUN_NS        = 12 * REF_PERIOD_NS;

    // left unset so that they start as X, like every register of the design
    logic       clk_ref;
    logic       rst_n;
    logic       osc;
    logic [3:0] code;
    logic [4:0] outputs;
    logic       done;

    bit     sampling        = 1'b0;
    bit     clocks_on       = 1'b0;
    integer samples         = 0;
    real    sampling_start  = 0.0;
    real    sampling_stop   = 0.0;
    integer unknown_outputs = 0;
    integer searches_done   = 0;

    osc_trim dut (.clk_ref, .rst_n, .osc, .code, .done);

    assign outputs = {done, code};

    // ring model: both-edge count per clk_ref period follows the code, as in the self-checking bench
    function automatic real edges_per_window(input logic [3:0] value);
        if ($isunknown(value)) return 61.0;
        return 61.0 * (13.0 + value) / 21.0;
    endfunction

    always begin
        wait (clocks_on);
        #(REF_PERIOD_NS / 2.0) if (clocks_on) clk_ref = !clk_ref;
    end

    always begin
        wait (clocks_on);
        #(REF_PERIOD_NS / edges_per_window(code)) if (clocks_on) osc = !osc;
    end

    // Every sample reads all five output bits. Each bit that is X or Z counts once.
    always begin
        wait (sampling);
        #(SAMPLE_NS);
        if (sampling) begin
            samples++;
            for (int index = 0; index < 5; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("unknown output bit %0d of {done, code} = %b at %0.1f ns", index, outputs[index], $realtime);
                end
        end
    end

    task automatic sample_for(input real duration);
        if (!sampling) sampling_start = $realtime;
        sampling = 1'b1;
        #(duration);
    endtask

    task automatic start_clocks();
        clk_ref   = 1'b0;
        osc       = 1'b0;
        clocks_on = 1'b1;
    endtask

    task automatic search(input string name);
        rst_n = 1'b1;
        sample_for(RUN_NS);
        if (done === 1'b1) searches_done++;
        else $display("%s: the search did not end, done = %b", name, done);
    endtask

    initial begin
        // everything unknown, then reset applied while the clocks are still unknown
        #1000;
        rst_n = 1'b0;
        #1;
        sample_for(2000.0);

        // clocks start inside reset, then the search runs
        start_clocks();
        sample_for(5000.0);
        search("first search");

        // clocks go unknown during a second reset, then start again
        rst_n     = 1'b0;
        clocks_on = 1'b0;
        #1;
        clk_ref = 1'bx;
        osc     = 1'bx;
        sample_for(3000.0);
        start_clocks();
        sample_for(3000.0);
        search("second search");

        sampling      = 1'b0;
        sampling_stop = $realtime;
        #(2 * SAMPLE_NS);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);

        // A count is trusted only if every sample was read and both searches reached done.
        if (samples != $rtoi((sampling_stop - sampling_start) / SAMPLE_NS))
            $fatal(1, "%0d samples read over %0.1f ns", samples, sampling_stop - sampling_start);
        if (searches_done != 2)
            $fatal(1, "%0d of 2 searches reached done", searches_done);
        if (unknown_outputs != 0)
            $fatal(1, "%0d unknown output bits after reset", unknown_outputs);
        $finish;
    end

endmodule

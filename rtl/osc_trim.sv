// Oscillator bias trim: a 4-bit successive approximation that centres the ring on 1 MHz.
// We count both edges of osc over one clk_ref period (61.04 edges at 1 MHz against 32.768 kHz) and
// keep a trial bit when the count is 62 or fewer. After a code change the next window opens on the
// other edge of clk_ref, half a period later, so every window holds edges of one code only and the
// bias has settled. The search waits for one window with at least 16 edges (the partial window after
// reset counts), repeats any step whose window was short, and gates its own clock off at done. done rises
// one gated clock after the last code write, so the always-on latches that close on it never race a bit.
`timescale 1ns / 1ps

module osc_trim #(
    parameter int unsigned KEEP_MAX   = 62,
    parameter int unsigned START_MIN  = 16
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       osc,
    output logic [3:0] code,
    output logic       done
);

    typedef enum logic [1:0] {GUARD, STEP, CLOSING, FINISHED} state_t;

    logic       reset_sync_1, reset_sync_n;
    logic       gated_clock;
    logic       on_fall;
    logic [2:0] rise_ref, fall_ref;
    logic       rise_boundary, fall_boundary;
    logic       opened;
    logic [1:0] settle;
    logic       evaluate;
    logic       counted;
    logic [6:0] rise_count, rise_mark, rise_window;
    logic [6:0] fall_count, fall_mark, fall_window;
    logic [7:0] edges;
    state_t     state;
    logic [1:0] bit_index;

    // Reset release, synchronised on the gated clock. rst_n clears done at once, which opens the gate,
    // so osc reaches nothing but the clock gate after done and no clock buffer toggles there.
    always_ff @(posedge gated_clock or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_sync_1} <= 2'b00;
        else        {reset_sync_n, reset_sync_1} <= {reset_sync_1, 1'b1};

    // The kit's integrated clock gate is placed by hand because the platform marks it dont_use, which
    // keeps synthesis from inferring it. Its transistor copy loads osc in the whole-circuit benches.
    sg13g2_lgcp_1 clock_gate (
        .CLK  (osc),
        .GATE (!done),
        .GCLK (gated_clock)
    );

    // Rising and falling edges of osc are counted by counters of their own, each marking every
    // boundary of the window as it sees clk_ref. on_fall picks which edge of clk_ref bounds the
    // windows; it changes two osc periods after a boundary, when both synchronisers are quiet.
    always_ff @(posedge gated_clock or negedge reset_sync_n)
        if (!reset_sync_n) begin
            rise_ref    <= '0;
            rise_count  <= '0;
            rise_mark   <= '0;
            rise_window <= '0;
        end else begin
            rise_ref   <= {rise_ref[1:0], clk_ref};
            rise_count <= rise_count + 7'd1;
            if (rise_boundary) begin
                rise_mark   <= rise_count;
                rise_window <= rise_count - rise_mark;
            end
        end

    always_ff @(negedge gated_clock or negedge reset_sync_n)
        if (!reset_sync_n) begin
            fall_ref    <= '0;
            fall_count  <= '0;
            fall_mark   <= '0;
            fall_window <= '0;
        end else begin
            fall_ref   <= {fall_ref[1:0], clk_ref};
            fall_count <= fall_count + 7'd1;
            if (fall_boundary) begin
                fall_mark   <= fall_count;
                fall_window <= fall_count - fall_mark;
            end
        end

    assign rise_boundary = (rise_ref[1] ^ on_fall) & !(rise_ref[2] ^ on_fall);
    assign fall_boundary = (fall_ref[1] ^ on_fall) & !(fall_ref[2] ^ on_fall);

    // A window is judged only if it opened on a boundary of the present kind. The falling-edge
    // counter marks its boundary within one osc period of the rising one, so the sum is read two
    // rising edges later.
    always_ff @(posedge gated_clock or negedge reset_sync_n)
        if (!reset_sync_n) begin
            opened <= 1'b1;
            settle <= '0;
        end else begin
            settle <= {settle[0], rise_boundary & opened};
            if (evaluate && counted && state == STEP) opened <= 1'b0;
            else if (rise_boundary)                   opened <= 1'b1;
        end

    assign evaluate = settle[1];
    assign edges    = {1'b0, rise_window} + {1'b0, fall_window};
    assign counted  = edges >= 8'(START_MIN);

    // search
    always_ff @(posedge gated_clock or negedge reset_sync_n)
        if (!reset_sync_n) begin
            state     <= GUARD;
            bit_index <= 2'd3;
            code      <= 4'b1000;
            done      <= 1'b0;
            on_fall   <= 1'b0;
        end else if (state == CLOSING) begin
            state <= FINISHED;
            done  <= 1'b1;
        end else if (evaluate && counted) begin
            case (state)
                GUARD:
                    state <= STEP;

                STEP: begin
                    if (edges > 8'(KEEP_MAX)) code[bit_index] <= 1'b0;

                    if (bit_index == 2'd0) begin
                        state <= CLOSING;
                    end else begin
                        bit_index              <= bit_index - 2'd1;
                        code[bit_index - 2'd1] <= 1'b1;
                        on_fall                <= !on_fall;
                    end
                end

                default: ;
            endcase
        end

endmodule

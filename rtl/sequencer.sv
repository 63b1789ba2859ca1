// kea-rail wake-up sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int N_PRE    = 4,
    parameter int N_TRACK  = 9,
    parameter int N_SETTLE = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bias_en,
    output logic precharge,
    output logic track,
    output logic clk_en,
    output logic ready
);

    // cycle boundaries, counted from the synchronised enable
    localparam int TRACK_START = N_PRE;
    localparam int TRACK_END   = TRACK_START + N_TRACK;
    localparam int LAST        = TRACK_END + N_SETTLE;
    localparam int WIDTH       = $clog2(LAST + 1);

    logic             enable_meta;
    logic             enable_sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic             reset_n;

    // Enable low clears every register at once, without waiting for a clock
    // edge, so that a low pulse shorter than one period still restarts the
    // sequence. The clock is gated by enable too and stops during that time.
    // always_comb rather than assign, because it runs once after the flip-flop
    // processes have started, so a reset already low at time zero is seen.
    always_comb reset_n = rst_n & enable;

    // Bias follows enable at once rather than the synchroniser, so that the
    // mirror and the level shifter settle during the two synchronising cycles.
    always_comb bias_en = reset_n;

    // synchronise enable
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // count cycles from the synchronised enable, saturating at the end of the sequence
    always_comb begin
        if (enable_sync && count != WIDTH'(LAST))
            count_next = count + 1'b1;
        else
            count_next = count;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else
            count <= count_next;
    end

    // decode phases into registered outputs
    // Precharge is high in power-down as well, so the tracker's switch holds
    // the baseline on the clamped ls_out, and it stays high until tracking
    // starts.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            precharge <= 1'b1;
            track     <= 1'b0;
            clk_en    <= 1'b0;
        end else begin
            precharge <= count_next < WIDTH'(TRACK_START);
            track     <= count_next >= WIDTH'(TRACK_START) && count_next < WIDTH'(TRACK_END);
            clk_en    <= enable_meta;
        end
    end

    // Ready rises on the falling edge before the last boundary, so the
    // half-symbol that starts at that boundary is the first one it vouches for.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            ready <= 1'b0;
        else
            ready <= count_next == WIDTH'(LAST);
    end

endmodule

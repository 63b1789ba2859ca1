// kea-rail wake-up sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int N_PRE    = 4,
    parameter int N_TRACK  = 9,
    parameter int N_SETTLE = 1,
    parameter int N_LISTEN = 128
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic listen,
    input  logic sync_found,
    output logic bias_en,
    output logic precharge,
    output logic track,
    output logic clk_en,
    output logic ready,
    output logic idle
);

    // cycle boundaries, counted from the synchronised enable
    localparam int TRACK_START = N_PRE;
    localparam int TRACK_END   = TRACK_START + N_TRACK;
    localparam int LAST        = TRACK_END + N_SETTLE;
    localparam int WIDTH       = $clog2(LAST + 1);
    localparam int WINDOW_BITS = $clog2(N_LISTEN + 2);

    logic             enable_meta;
    logic             enable_sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;
    logic             reset_n;
    logic             listen_meta;
    logic             listen_sync;
    logic [WINDOW_BITS-1:0] window;
    logic             heard;
    logic             idle_next;
    logic             phase_busy;
    logic             phase_clk;
    logic             window_busy;
    logic             window_clk;

    // Enable low clears every register at once, without waiting for a clock
    // edge, so that a low pulse shorter than one period still restarts the
    // sequence. The clock is gated by enable too and stops during that time.
    // always_comb rather than assign, because it runs once after the flip-flop
    // processes have started, so a reset already low at time zero is seen.
    always_comb reset_n = rst_n & enable;

    // Bias follows enable at once rather than the synchroniser, so that the
    // mirror and the level shifter settle during the two synchronising cycles.
    // An empty listen window turns it off again until enable next falls.
    always_comb bias_en = reset_n & ~idle;

    // count cycles from the synchronised enable, saturating at the end of the sequence
    always_comb begin
        if (enable_sync && count != WIDTH'(LAST))
            count_next = count + 1'b1;
        else
            count_next = count;
    end

    // count the listen window in edges with ready high
    // Edge j after ready takes the correlator's sample of half-symbol j, so the
    // window closes at edge N_LISTEN, on its last half-symbol. The count steps
    // once past N_LISTEN, so that a listen raised after the close never idles.
    always_comb
        idle_next = idle | (listen_sync & ~heard & ~sync_found & window == WINDOW_BITS'(N_LISTEN));

    // Clock each register group only in the cycles where it can change, so
    // that a finished count draws no clock power. The synchroniser, the count
    // and the phases change until the count is done, heard at the first sync
    // word with ready high, and idle and the phases when the listen window
    // idles the chain. The window and the listen synchroniser change only
    // while the window is still open, because listen is read only at its close.
    always_comb phase_busy = !(enable_sync && count == WIDTH'(LAST)) || (idle_next && !idle)
                             || (ready && sync_found && !heard);
    always_comb window_busy = window != WINDOW_BITS'(N_LISTEN + 1);

    clock_gate phase_gate (.clk(clk), .en(phase_busy), .gclk(phase_clk));
    clock_gate window_gate (.clk(clk), .en(window_busy), .gclk(window_clk));

    // synchronise enable
    always_ff @(posedge phase_clk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    always_ff @(posedge phase_clk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else
            count <= count_next;
    end

    // synchronise listen
    // It is read only when the window closes, long after enable rose.
    always_ff @(posedge window_clk or negedge reset_n) begin
        if (!reset_n) begin
            listen_meta <= 1'b0;
            listen_sync <= 1'b0;
        end else begin
            listen_meta <= listen;
            listen_sync <= listen_meta;
        end
    end

    always_ff @(posedge window_clk or negedge reset_n) begin
        if (!reset_n)
            window <= '0;
        else if (ready)
            window <= window + 1'b1;
    end

    always_ff @(posedge phase_clk or negedge reset_n) begin
        if (!reset_n) begin
            heard <= 1'b0;
            idle  <= 1'b0;
        end else begin
            if (ready && sync_found)
                heard <= 1'b1;
            idle <= idle_next;
        end
    end

    // decode phases into registered outputs
    // Precharge is high in power-down and when idle as well, so the tracker's
    // switch holds the baseline on the clamped ls_out, and it stays high until
    // tracking starts.
    always_ff @(posedge phase_clk or negedge reset_n) begin
        if (!reset_n) begin
            precharge <= 1'b1;
            track     <= 1'b0;
            clk_en    <= 1'b0;
        end else begin
            precharge <= count_next < WIDTH'(TRACK_START) || idle_next;
            track     <= count_next >= WIDTH'(TRACK_START) && count_next < WIDTH'(TRACK_END) && !idle_next;
            clk_en    <= enable_meta && !idle_next;
        end
    end

    // Ready rises on the falling edge before the last boundary, so the
    // half-symbol that starts at that boundary is the first one it vouches for.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            ready <= 1'b0;
        else
            ready <= count_next == WIDTH'(LAST) && !idle;
    end

endmodule

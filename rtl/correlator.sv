// kea-rail address-match correlator

`timescale 1ns / 1ps

module correlator #(
    parameter logic [15:0] SYNC = 16'b1110_1101_0001_1000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       ready,
    input  logic       wake_ack,
    input  logic       rx_data,
    input  logic [7:0] addr,
    output logic       sync_found,
    output logic       wake_cpu,
    output logic [7:0] cmd,
    output logic       cmd_valid
);

    localparam int FRAME_BITS = 24;

    logic                  reset_n;
    logic                  command_reset_n;
    logic                  wake_reset_n;
    logic                  sample;
    logic [15:0]           recent;
    logic [15:0]           recent_next;
    logic                  decoding;
    logic                  second_half;
    logic                  first_half;
    logic [4:0]            bit_count;
    logic [FRAME_BITS-2:0] frame;
    logic [FRAME_BITS-1:0] frame_next;
    logic                  symbol_valid;
    logic                  frame_done;
    logic                  accept;
    logic                  recent_clk;
    logic                  decode_busy;
    logic                  decode_clk;
    logic                  frame_busy;
    logic                  frame_clk;
    logic                  command_clk;

    // CRC-8, x^8 + x^2 + x + 1, zero start, most significant bit first
    function automatic logic [7:0] crc8(input logic [15:0] data);
        logic [7:0] crc;
        crc = 8'h00;
        for (int index = 15; index >= 0; index--)
            crc = {crc[6:0], 1'b0} ^ ((crc[7] ^ data[index]) ? 8'h07 : 8'h00);
        return crc;
    endfunction

    // The search restarts with enable, as the sequencer does. The command and
    // wake_cpu are kept until rst_n, because the CPU may still be waking to
    // read them, and wake_ack clears wake_cpu without a clock, which enable
    // stops.
    always_comb reset_n = rst_n & enable;
    always_comb wake_reset_n = rst_n & ~wake_ack;

    // The command's reset is rst_n alone, and it too passes through always_comb,
    // so that a rst_n already low at time zero gives the falling edge that the
    // register waits for. Without it the command stays unknown while the clock
    // is stopped.
    always_comb command_reset_n = rst_n;

    // sample from the first half-symbol that ready vouches for
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            sample <= 1'b0;
        else
            sample <= ready;
    end

    // correlate the last 16 half-symbols with the sync word
    // The sync word holds runs of three, which no Manchester data has, and
    // differs from every window of the preamble and of valid data by at least
    // four half-symbols, so it is searched for in every state.
    assign recent_next = {recent[14:0], rx_data};
    assign sync_found = sample && recent_next == SYNC;

    // decode each symbol, its halves in the order the sync word set
    assign symbol_valid = first_half != rx_data;
    assign frame_next = {frame, first_half};
    assign frame_done = decoding && second_half && symbol_valid
                        && bit_count == 5'(FRAME_BITS - 1);

    // accept the frame with this address and a good check
    assign accept = sample && !sync_found && frame_done
                    && frame_next[23:16] == addr
                    && frame_next[7:0] == crc8(frame_next[23:8]);

    // Clock each register group only in the cycles where it can change: the
    // search from the first sample on, the symbol decoder from the sync word
    // to the frame's end, the frame at the second half of each symbol, and the
    // command and wake_cpu at an accepted frame.
    always_comb decode_busy = sample && (sync_found || decoding);
    always_comb frame_busy = sample && !sync_found && decoding && second_half;

    clock_gate recent_gate (.clk(clk), .en(sample), .gclk(recent_clk));
    clock_gate decode_gate (.clk(clk), .en(decode_busy), .gclk(decode_clk));
    clock_gate frame_gate (.clk(clk), .en(frame_busy), .gclk(frame_clk));
    clock_gate command_gate (.clk(clk), .en(accept), .gclk(command_clk));

    always_ff @(posedge recent_clk or negedge reset_n) begin
        if (!reset_n)
            recent <= '0;
        else
            recent <= recent_next;
    end

    always_ff @(posedge decode_clk or negedge reset_n) begin
        if (!reset_n) begin
            decoding    <= 1'b0;
            second_half <= 1'b0;
            first_half  <= 1'b0;
            bit_count   <= '0;
        end else if (sync_found) begin
            decoding    <= 1'b1;
            second_half <= 1'b0;
            bit_count   <= '0;
        end else if (!second_half) begin
            first_half  <= rx_data;
            second_half <= 1'b1;
        end else begin
            second_half <= 1'b0;
            bit_count   <= bit_count + 1'b1;
            if (!symbol_valid || frame_done)
                decoding <= 1'b0;
        end
    end

    always_ff @(posedge frame_clk or negedge reset_n) begin
        if (!reset_n)
            frame <= '0;
        else
            frame <= frame_next[FRAME_BITS-2:0];
    end

    // one pulse for each accepted frame
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            cmd_valid <= 1'b0;
        else
            cmd_valid <= accept;
    end

    // hold the last command
    always_ff @(posedge command_clk or negedge command_reset_n) begin
        if (!command_reset_n)
            cmd <= '0;
        else
            cmd <= frame_next[15:8];
    end

    always_ff @(posedge command_clk or negedge wake_reset_n) begin
        if (!wake_reset_n)
            wake_cpu <= 1'b0;
        else
            wake_cpu <= 1'b1;
    end

endmodule

// Logic reset testbench

`timescale 1ns / 1ps

// One logic top whose unknown outputs are counted
module reset_probe #(
    parameter string NAME     = "dut",
    parameter int    N_PRE    = 4,
    parameter int    N_TRACK  = 9,
    parameter int    N_SETTLE = 1,
    parameter int    N_LISTEN = 128
) (
    input logic       clk,
    input logic       rst_n,
    input logic       enable,
    input logic       listen,
    input logic       wake_ack,
    input logic       rx_data,
    input logic [7:0] addr
);

    localparam int PRINT_LIMIT = 20;
    localparam int OUTPUTS = 16;

    logic [0:OUTPUTS-1] outputs;
    string              names[OUTPUTS] = '{"bias_en", "precharge", "track", "clk_en", "ready",
                                           "idle", "wake_cpu", "cmd_valid", "cmd[7]", "cmd[6]",
                                           "cmd[5]", "cmd[4]", "cmd[3]", "cmd[2]", "cmd[1]",
                                           "cmd[0]"};
    int                 checks = 0;
    int                 unknown = 0;

    kea_logic #(
        .N_PRE(N_PRE), .N_TRACK(N_TRACK), .N_SETTLE(N_SETTLE), .N_LISTEN(N_LISTEN)
    ) dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .listen(listen), .wake_ack(wake_ack),
        .rx_data(rx_data), .addr(addr),
        .bias_en(outputs[0]), .precharge(outputs[1]), .track(outputs[2]),
        .clk_en(outputs[3]), .ready(outputs[4]), .idle(outputs[5]), .wake_cpu(outputs[6]),
        .cmd_valid(outputs[7]), .cmd(outputs[8:15])
    );

    task automatic check(string phase);
        checks = checks + 1;
        for (int output_index = 0; output_index < OUTPUTS; output_index++)
            if (outputs[output_index] !== 1'b0 && outputs[output_index] !== 1'b1) begin
                unknown = unknown + 1;
                if (unknown == PRINT_LIMIT + 1)
                    $display("%s: further unknown outputs are counted but not printed", NAME);
                if (unknown <= PRINT_LIMIT)
                    $display("UNKNOWN at %t: %s.%s = %b (%s)", $realtime, NAME,
                             names[output_index], outputs[output_index], phase);
            end
    endtask

endmodule


module sequencer_reset_tb;

    localparam real HALF_PERIOD_NS = 25.0;
    localparam real DATA_DELAY_NS  = 15.0;
    localparam logic [7:0] ADDRESS = 8'h3C;
    localparam logic [7:0] COMMAND = 8'hA7;
    localparam logic [15:0] SYNC   = 16'b1110_1101_0001_1000;

    // Initialised in their declarations, these inputs hold their values from
    // before time zero without an event, the hardest case for a reset that
    // waits for an edge.
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable_low = 1'b0;
    logic       enable_unknown = 1'bx;
    logic       clk_unknown = 1'bx;
    logic       listen_low = 1'b0;
    logic       listen_high = 1'b1;
    logic       listen_unknown = 1'bx;
    logic       wake_ack = 1'b0;
    logic       wake_ack_unknown = 1'bx;
    logic       rx_data = 1'b0;
    logic       rx_data_unknown = 1'bx;
    logic [7:0] addr = ADDRESS;
    logic [7:0] addr_unknown = 8'bx;
    logic       clk_stopped;
    logic       rst_n_event;
    logic       enable_high;
    string      phase = "time zero";
    int         checks = 0;
    int         unknown = 0;

    always #HALF_PERIOD_NS clk = ~clk;

    assign clk_stopped = clk & enable_low;

    // these two get their values from an initial block at time zero instead
    initial begin
        rst_n_event = 1'b0;
        enable_high = 1'b1;
    end

    // inputs low, unknown, high, and the clock running, unknown and gated
    reset_probe #(.NAME("inputs_low")) inputs_low (
        .clk(clk), .rst_n(rst_n), .enable(enable_low), .listen(listen_low),
        .wake_ack(wake_ack), .rx_data(rx_data), .addr(addr));
    reset_probe #(.NAME("enable_unknown")) enable_unknown_probe (
        .clk(clk_unknown), .rst_n(rst_n), .enable(enable_unknown), .listen(listen_unknown),
        .wake_ack(wake_ack_unknown), .rx_data(rx_data_unknown), .addr(addr_unknown));
    reset_probe #(.NAME("enable_high")) enable_high_probe (
        .clk(clk), .rst_n(rst_n_event), .enable(enable_high), .listen(listen_low),
        .wake_ack(wake_ack), .rx_data(rx_data), .addr(addr));
    reset_probe #(.NAME("clock_gated")) clock_gated (
        .clk(clk_stopped), .rst_n(rst_n), .enable(enable_low), .listen(listen_low),
        .wake_ack(wake_ack), .rx_data(rx_data), .addr(addr));
    reset_probe #(.NAME("short_low"), .N_PRE(1), .N_TRACK(3), .N_SETTLE(1))
        short_low (.clk(clk), .rst_n(rst_n), .enable(enable_low), .listen(listen_low),
                   .wake_ack(wake_ack), .rx_data(rx_data), .addr(addr));
    reset_probe #(.NAME("listen_short"), .N_PRE(1), .N_TRACK(3), .N_SETTLE(1), .N_LISTEN(2))
        listen_short (.clk(clk_stopped), .rst_n(rst_n), .enable(enable_low),
                      .listen(listen_high), .wake_ack(wake_ack), .rx_data(rx_data),
                      .addr(addr));

    task automatic check_all();
        inputs_low.check(phase);
        enable_unknown_probe.check(phase);
        enable_high_probe.check(phase);
        clock_gated.check(phase);
        short_low.check(phase);
        listen_short.check(phase);
    endtask

    // Check just after each of the next rising clock edges
    task automatic check_edges(int count);
        repeat (count) begin
            @(posedge clk);
            #0.2 check_all();
        end
    endtask

    function automatic logic [7:0] crc8(input logic [15:0] data);
        logic [7:0] crc = 8'h00;
        for (int index = 15; index >= 0; index--)
            crc = {crc[6:0], 1'b0} ^ ((crc[7] ^ data[index]) ? 8'h07 : 8'h00);
        return crc;
    endfunction

    // Send a preamble and one frame to the probes' address, checking at every edge
    task automatic send_frame();
        logic [23:0] frame;
        logic        half_symbols[$];
        frame = {ADDRESS, COMMAND, crc8({ADDRESS, COMMAND})};
        repeat (8) begin
            half_symbols.push_back(1'b1);
            half_symbols.push_back(1'b0);
        end
        for (int index = 15; index >= 0; index--)
            half_symbols.push_back(SYNC[index]);
        for (int index = 23; index >= 0; index--) begin
            half_symbols.push_back(frame[index]);
            half_symbols.push_back(!frame[index]);
        end
        foreach (half_symbols[index]) begin
            @(posedge clk);
            #DATA_DELAY_NS;
            rx_data = half_symbols[index];
            rx_data_unknown = half_symbols[index];
            #1 check_all();
        end
        rx_data = 1'b0;
        rx_data_unknown = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // just after time zero, then while rst_n is low
        #0.2 check_all();
        #1 check_all();
        phase = "rst_n low";
        check_edges(4);

        // release with enable low, the unknown inputs now driven low
        phase = "rst_n released, enable low";
        #5 enable_unknown = 1'b0;
        clk_unknown = 1'b0;
        listen_unknown = 1'b0;
        wake_ack_unknown = 1'b0;
        rx_data_unknown = 1'b0;
        addr_unknown = ADDRESS;
        #5 check_all();
        rst_n = 1'b1;
        rst_n_event = 1'b1;
        #0.2 check_all();
        check_edges(4);

        // run a whole sequence, every output known throughout
        phase = "enable high after reset";
        @(posedge clk);
        #10 enable_low = 1'b1;
        enable_unknown = 1'b1;
        #0.2 check_all();
        fork
            forever #HALF_PERIOD_NS clk_unknown = ~clk_unknown;
        join_none
        check_edges(32);

        // receive a frame, then clear wake_cpu
        phase = "frame received";
        send_frame();
        check_edges(4);
        phase = "wake_ack pulsed";
        #5 wake_ack = 1'b1;
        wake_ack_unknown = 1'b1;
        #0.2 check_all();
        check_edges(2);
        wake_ack = 1'b0;
        wake_ack_unknown = 1'b0;
        #0.2 check_all();

        // drop enable with the clock stopped, then rst_n
        phase = "enable low after a frame";
        #5 enable_low = 1'b0;
        enable_unknown = 1'b0;
        #0.2 check_all();
        check_edges(2);
        phase = "rst_n low after a frame";
        rst_n = 1'b0;
        rst_n_event = 1'b0;
        #0.2 check_all();
        check_edges(2);

        // collect the counts
        checks = inputs_low.checks + enable_unknown_probe.checks + enable_high_probe.checks
                 + clock_gated.checks + short_low.checks + listen_short.checks;
        unknown = inputs_low.unknown + enable_unknown_probe.unknown + enable_high_probe.unknown
                  + clock_gated.unknown + short_low.unknown + listen_short.unknown;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

// Sequencer reset testbench

`timescale 1ns / 1ps

// One sequencer whose unknown outputs are counted
module reset_probe #(
    parameter string NAME     = "dut",
    parameter int    N_PRE    = 4,
    parameter int    N_TRACK  = 9,
    parameter int    N_SETTLE = 1
) (
    input logic clk,
    input logic rst_n,
    input logic enable
);

    localparam int PRINT_LIMIT = 20;

    logic [0:4] outputs;
    string      names[5] = '{"bias_en", "precharge", "track", "clk_en", "ready"};
    int         checks = 0;
    int         unknown = 0;

    sequencer #(
        .N_PRE(N_PRE), .N_TRACK(N_TRACK), .N_SETTLE(N_SETTLE)
    ) dut (
        .clk(clk), .rst_n(rst_n), .enable(enable),
        .bias_en(outputs[0]), .precharge(outputs[1]), .track(outputs[2]),
        .clk_en(outputs[3]), .ready(outputs[4])
    );

    task automatic check(string phase);
        checks = checks + 1;
        for (int output_index = 0; output_index < 5; output_index++)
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

    // Initialised in their declarations, these inputs hold their values from
    // before time zero without an event, the hardest case for a reset that
    // waits for an edge.
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable_low = 1'b0;
    logic enable_unknown = 1'bx;
    logic clk_unknown = 1'bx;
    logic clk_stopped;
    logic rst_n_event;
    logic enable_high;
    string phase = "time zero";
    int   checks = 0;
    int   unknown = 0;

    always #HALF_PERIOD_NS clk = ~clk;

    assign clk_stopped = clk & enable_low;

    // these two get their values from an initial block at time zero instead
    initial begin
        rst_n_event = 1'b0;
        enable_high = 1'b1;
    end

    // inputs low, unknown, high, and the clock running, unknown and gated
    reset_probe #(.NAME("inputs_low")) inputs_low (
        .clk(clk), .rst_n(rst_n), .enable(enable_low));
    reset_probe #(.NAME("enable_unknown")) enable_unknown_probe (
        .clk(clk_unknown), .rst_n(rst_n), .enable(enable_unknown));
    reset_probe #(.NAME("enable_high")) enable_high_probe (
        .clk(clk), .rst_n(rst_n_event), .enable(enable_high));
    reset_probe #(.NAME("clock_gated")) clock_gated (
        .clk(clk_stopped), .rst_n(rst_n), .enable(enable_low));
    reset_probe #(.NAME("short_low"), .N_PRE(1), .N_TRACK(3), .N_SETTLE(1))
        short_low (.clk(clk), .rst_n(rst_n), .enable(enable_low));

    task automatic check_all();
        inputs_low.check(phase);
        enable_unknown_probe.check(phase);
        enable_high_probe.check(phase);
        clock_gated.check(phase);
        short_low.check(phase);
    endtask

    // Check just after each of the next rising clock edges
    task automatic check_edges(int count);
        repeat (count) begin
            @(posedge clk);
            #0.2 check_all();
        end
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

        // collect the counts
        checks = inputs_low.checks + enable_unknown_probe.checks + enable_high_probe.checks
                 + clock_gated.checks + short_low.checks;
        unknown = inputs_low.unknown + enable_unknown_probe.unknown + enable_high_probe.unknown
                  + clock_gated.unknown + short_low.unknown;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

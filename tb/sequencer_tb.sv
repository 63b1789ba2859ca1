// Wake-up sequencer testbench

`timescale 1ns / 1ps

// One sequencer against its own cycle model
module sequencer_check #(
    parameter string NAME     = "dut",
    parameter int    N_PRE    = 4,
    parameter int    N_TRACK  = 9,
    parameter int    N_SETTLE = 1,
    parameter int    N_LISTEN = 128
) (
    input logic clk,
    input logic rst_n,
    input logic enable,
    input logic listen,
    input logic sync_found
);

    localparam real SETTLE_NS = 0.2;
    localparam int  PRINT_LIMIT = 200;

    // expected phases, in clock edges since enable and rst_n were both high
    localparam int SYNC_ON   = 2;
    localparam int TRACK_ON  = SYNC_ON + N_PRE;
    localparam int TRACK_OFF = TRACK_ON + N_TRACK;
    localparam int READY_ON  = TRACK_OFF + N_SETTLE;

    logic bias_en, precharge, track, clk_en, ready, idle;

    int  edges = 0;
    bit  ready_due = 1'b0;
    int  window = 0;
    bit  heard = 1'b0;
    bit  idle_due = 1'b0;
    bit  listen_first = 1'b0;
    bit  listen_second = 1'b0;
    int  checks = 0;
    int  failures = 0;
    real last_check = -1.0;

    string names[6] = '{"bias_en", "precharge", "track", "clk_en", "ready", "idle"};

    sequencer #(
        .N_PRE(N_PRE), .N_TRACK(N_TRACK), .N_SETTLE(N_SETTLE), .N_LISTEN(N_LISTEN)
    ) dut (
        .clk(clk), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found),
        .bias_en(bias_en), .precharge(precharge), .track(track), .clk_en(clk_en), .ready(ready),
        .idle(idle)
    );

    // advance the model, restarting it on either reset
    always @(posedge clk)
        if (rst_n === 1'b1 && enable === 1'b1) begin
            if (edges <= READY_ON)
                edges = edges + 1;

            // Window edge 0 is the first edge with ready high, and edge N_LISTEN
            // closes it. A sync at any of these edges keeps the chain on.
            if (ready_due) begin
                if (window <= N_LISTEN && sync_found === 1'b1)
                    heard = 1'b1;
                if (window == N_LISTEN && listen_second && !heard)
                    idle_due = 1'b1;
                if (window <= N_LISTEN)
                    window = window + 1;
            end

            // listen reaches the window through two flip-flops
            listen_second = listen_first;
            listen_first = listen === 1'b1;
        end

    // ready is due from the falling edge before edge READY_ON, until idle
    always @(negedge clk)
        if (rst_n === 1'b1 && enable === 1'b1)
            ready_due = edges >= READY_ON - 1 && !idle_due;

    always @(negedge rst_n or negedge enable) begin
        edges = 0;
        ready_due = 1'b0;
        window = 0;
        heard = 1'b0;
        idle_due = 1'b0;
        listen_first = 1'b0;
        listen_second = 1'b0;
    end

    // Idle drops bias_en at once and clk_en and track at its edge, and holds
    // precharge high.
    function automatic logic [0:5] expected();
        return {rst_n === 1'b1 && enable === 1'b1 && !idle_due,
                edges < TRACK_ON || idle_due,
                edges >= TRACK_ON && edges < TRACK_OFF && !idle_due,
                edges >= SYNC_ON && !idle_due,
                ready_due,
                idle_due};
    endfunction

    // compare every output, once per time step
    task automatic check();
        logic [0:5] got;
        logic [0:5] want;
        if ($realtime == last_check)
            return;
        last_check = $realtime;
        got  = {bias_en, precharge, track, clk_en, ready, idle};
        want = expected();
        checks = checks + 1;
        for (int output_index = 0; output_index < 6; output_index++)
            if (got[output_index] !== want[output_index]) begin
                failures = failures + 1;
                if (failures == PRINT_LIMIT + 1)
                    $display("%s: further mismatches are counted but not printed", NAME);
                if (failures <= PRINT_LIMIT)
                    $display("FAIL at %t: %s.%s = %b, expected %b after %0d edges (%s)",
                             $realtime, NAME, names[output_index], got[output_index],
                             want[output_index], edges, sequencer_tb.scenario);
            end
    endtask

    // check after every clock edge, input change and output change
    always @(clk or rst_n or enable or listen or sync_found
             or bias_en or precharge or track or clk_en or ready or idle)
        fork
            #SETTLE_NS check();
        join_none

endmodule


module sequencer_tb;

    localparam real HALF_PERIOD_NS = 25.0;
    localparam real GATE_DELAY_NS  = 0.1;
    localparam int  CYCLE_LIMIT    = 500000;

    // longest sequence among the instances below, plus margin
    localparam int  RUN_EDGES = 2 + 9 + 17 + 4 + 4;

    // latest close of a listen window among them, plus margin
    localparam int  LISTEN_EDGES = 2 + 9 + 17 + 4 + 128 + 6;
    localparam int  NEVER = LISTEN_EDGES + 1;

    // enable to ready at the design counts, in periods: the falling edge
    // before edge 2 + N_PRE + N_TRACK + N_SETTLE
    localparam real READY_PERIODS = 2 + 4 + 9 + 1 - 0.5;

    logic  clk = 1'b0;
    logic  rst_n = 1'b0;
    logic  enable = 1'b0;
    logic  listen = 1'b0;
    logic  sync_found = 1'b0;
    logic  clk_seq;
    string scenario = "power-up";
    int    cycles = 0;
    int    failures = 0;
    int    checks = 0;

    always #HALF_PERIOD_NS clk = ~clk;

    // The macro clocks the sequencer from clk AND enable through a kit gate.
    // The gate delay puts the edge of a late enable rise after the reset has
    // lifted, as in the macro, so that edge is counted.
    assign #GATE_DELAY_NS clk_seq = clk & enable;

    // free-running and gated clocks, at the design counts and at others
    sequencer_check #(.NAME("free")) free (
        .clk(clk), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));
    sequencer_check #(.NAME("gated")) gated (
        .clk(clk_seq), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));
    sequencer_check #(.NAME("short_free"), .N_PRE(1), .N_TRACK(3), .N_SETTLE(1)) short_free (
        .clk(clk), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));
    sequencer_check #(.NAME("short_gated"), .N_PRE(1), .N_TRACK(3), .N_SETTLE(1)) short_gated (
        .clk(clk_seq), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));
    sequencer_check #(.NAME("long_gated"), .N_PRE(9), .N_TRACK(17), .N_SETTLE(4)) long_gated (
        .clk(clk_seq), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));

    // short listen windows
    sequencer_check #(.NAME("window_free"), .N_LISTEN(4)) window_free (
        .clk(clk), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));
    sequencer_check #(.NAME("window_gated"), .N_LISTEN(4)) window_gated (
        .clk(clk_seq), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));
    sequencer_check #(.NAME("short_window_free"), .N_PRE(1), .N_TRACK(3), .N_SETTLE(1),
                      .N_LISTEN(2)) short_window_free (
        .clk(clk), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));
    sequencer_check #(.NAME("short_window_gated"), .N_PRE(1), .N_TRACK(3), .N_SETTLE(1),
                      .N_LISTEN(2)) short_window_gated (
        .clk(clk_seq), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));
    sequencer_check #(.NAME("one_window_gated"), .N_PRE(1), .N_TRACK(3), .N_SETTLE(1),
                      .N_LISTEN(1)) one_window_gated (
        .clk(clk_seq), .rst_n(rst_n), .enable(enable), .listen(listen), .sync_found(sync_found));

    // stop a run that never ends
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "sequencer_tb: no end after %0d cycles", CYCLE_LIMIT);
    end

    // Wait for the next rising clock edge, then the given time
    task automatic after_edge(real offset_ns);
        @(posedge clk);
        #offset_ns;
    endtask

    task automatic power_down();
        enable = 1'b0;
        rst_n  = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    // Drive listen and sync_found for the next edges, counted from 1, each
    // edge's values set 30 ns after the edge before
    task automatic drive_edges(int count, int listen_from, int listen_to, int sync_edge);
        for (int edge_index = 1; edge_index <= count; edge_index++) begin
            listen = edge_index >= listen_from && edge_index < listen_to;
            sync_found = edge_index == sync_edge;
            after_edge(30.0);
        end
        sync_found = 1'b0;
    endtask

    // Raise enable while the clock is low, so every instance counts the same
    // edges, and run one listen window
    task automatic listen_case(int listen_from, int listen_to, int sync_edge);
        power_down();
        listen = listen_from <= 0 && listen_to > 0;
        after_edge(30.0);
        enable = 1'b1;
        drive_edges(LISTEN_EDGES, listen_from, listen_to, sync_edge);
        listen = 1'b0;
    endtask

    // Go idle, drop enable or rst_n, and run the window again
    task automatic break_idle(bit by_reset, real offset_ns, real width_ns, int listen_to,
                              int sync_edge);
        power_down();
        listen = 1'b1;
        after_edge(30.0);
        enable = 1'b1;
        drive_edges(LISTEN_EDGES, 0, NEVER, 0);
        after_edge(offset_ns);
        if (by_reset)
            rst_n = 1'b0;
        else
            enable = 1'b0;
        #width_ns;
        rst_n  = 1'b1;
        enable = 1'b1;
        drive_edges(LISTEN_EDGES, 0, listen_to, sync_edge);
        listen = 1'b0;
    endtask

    // Start a sequence, break it after some edges and let it finish again
    task automatic interrupt(bit by_reset, int edges, real offset_ns, real width_ns);
        power_down();
        after_edge(7.5);
        enable = 1'b1;
        repeat (edges) @(posedge clk);
        #offset_ns;
        if (by_reset)
            rst_n = 1'b0;
        else
            enable = 1'b0;
        #width_ns;
        rst_n  = 1'b1;
        enable = 1'b1;
        repeat (RUN_EDGES) @(posedge clk);
    endtask

    real offsets[] = '{0.5, 12.5, 24.5, 25.5, 37.5, 49.5};
    real short_widths[] = '{1.0, 10.0, 30.0, 45.0, 60.0, 100.0};
    real break_offsets[] = '{0.5, 12.5, 37.5, 49.5};
    real low_widths[] = '{1.0, 30.0, 120.0};
    real edge_time;
    real ready_time;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // normal sequence, and enable to ready in periods
        scenario = "normal sequence";
        after_edge(10.0);
        enable = 1'b1;
        edge_time = $realtime - 10.0;
        ready_time = -1.0;
        fork
            begin
                @(posedge free.ready);
                ready_time = $realtime;
            end
        join_none
        repeat (RUN_EDGES + 40) @(posedge clk);
        disable fork;
        checks = checks + 1;
        if (ready_time < 0.0) begin
            failures = failures + 1;
            $display("FAIL at %t: free.ready never rose after enable (%s)", $realtime, scenario);
        end else if ((ready_time - edge_time) / (2.0 * HALF_PERIOD_NS) != READY_PERIODS) begin
            failures = failures + 1;
            $display("FAIL at %t: free.ready %.2f periods after the edge before enable, expected %.2f (%s)",
                     $realtime, (ready_time - edge_time) / (2.0 * HALF_PERIOD_NS), READY_PERIODS, scenario);
        end

        // enable raised at each offset from the clock edge
        foreach (offsets[index]) begin
            $sformat(scenario, "enable raised %.1f ns after an edge", offsets[index]);
            power_down();
            after_edge(offsets[index]);
            enable = 1'b1;
            repeat (RUN_EDGES) @(posedge clk);
        end

        // enable pulses shorter than about a period
        foreach (offsets[index])
            foreach (short_widths[width]) begin
                $sformat(scenario, "enable high for %.1f ns from %.1f ns after an edge",
                         short_widths[width], offsets[index]);
                power_down();
                after_edge(offsets[index]);
                enable = 1'b1;
                #(short_widths[width]);
                enable = 1'b0;
                repeat (4) @(posedge clk);
            end

        // enable dropped, then rst_n asserted, after every count of edges
        for (int by_reset = 0; by_reset < 2; by_reset++)
            for (int edges = 0; edges <= RUN_EDGES; edges++)
                foreach (break_offsets[index])
                    foreach (low_widths[width]) begin
                        $sformat(scenario, "%s low for %.1f ns, %.1f ns after edge %0d",
                                 by_reset ? "rst_n" : "enable", low_widths[width],
                                 break_offsets[index], edges);
                        interrupt(by_reset, edges, break_offsets[index], low_widths[width]);
                    end

        // both low, lifted in either order
        for (int edges = 0; edges <= RUN_EDGES; edges += 3) begin
            $sformat(scenario, "enable then rst_n low after edge %0d, rst_n lifted first", edges);
            power_down();
            after_edge(7.5);
            enable = 1'b1;
            repeat (edges) @(posedge clk);
            #12.5 enable = 1'b0;
            #5 rst_n = 1'b0;
            after_edge(30.0);
            rst_n = 1'b1;
            after_edge(10.0);
            enable = 1'b1;
            repeat (RUN_EDGES) @(posedge clk);

            $sformat(scenario, "rst_n then enable low after edge %0d, enable lifted first", edges);
            power_down();
            after_edge(7.5);
            enable = 1'b1;
            repeat (edges) @(posedge clk);
            #12.5 rst_n = 1'b0;
            #5 enable = 1'b0;
            after_edge(30.0);
            enable = 1'b1;
            after_edge(10.0);
            rst_n = 1'b1;
            repeat (RUN_EDGES) @(posedge clk);
        end

        // rst_n pulsed while enable is low
        scenario = "rst_n pulsed with enable low";
        power_down();
        after_edge(12.5);
        rst_n = 1'b0;
        after_edge(12.5);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // listen high through an empty window
        $display("sequencer_tb: listen window cases from cycle %0d", cycles);
        scenario = "listen high, no sync";
        listen_case(0, NEVER, 0);

        // one sync at each edge around the instances' ready edges and window closes
        for (int sync_edge = 1; sync_edge <= LISTEN_EDGES; sync_edge++) begin
            if (sync_edge > RUN_EDGES && sync_edge <= LISTEN_EDGES - RUN_EDGES)
                continue;
            $sformat(scenario, "listen high, sync at edge %0d", sync_edge);
            listen_case(0, NEVER, sync_edge);
        end

        // listen rising, falling and pulsed at each of those edges
        for (int listen_edge = 1; listen_edge <= LISTEN_EDGES; listen_edge++) begin
            if (listen_edge > RUN_EDGES && listen_edge <= LISTEN_EDGES - RUN_EDGES)
                continue;
            $sformat(scenario, "listen rising at edge %0d", listen_edge);
            listen_case(listen_edge, NEVER, 0);
            $sformat(scenario, "listen falling at edge %0d", listen_edge);
            listen_case(0, listen_edge, 0);
            $sformat(scenario, "listen high for edge %0d alone", listen_edge);
            listen_case(listen_edge, listen_edge + 1, 0);
        end

        // enable or rst_n low while idle, then listen kept, dropped, or a sync
        for (int by_reset = 0; by_reset < 2; by_reset++)
            foreach (break_offsets[index])
                foreach (low_widths[width]) begin
                    $sformat(scenario, "%s low for %.1f ns, %.1f ns after an edge while idle",
                             by_reset ? "rst_n" : "enable", low_widths[width],
                             break_offsets[index]);
                    break_idle(by_reset, break_offsets[index], low_widths[width], NEVER, 0);
                    $sformat(scenario, "%s low for %.1f ns while idle, then listen low",
                             by_reset ? "rst_n" : "enable", low_widths[width]);
                    break_idle(by_reset, break_offsets[index], low_widths[width], 1, 0);
                    $sformat(scenario, "%s low for %.1f ns while idle, then a sync",
                             by_reset ? "rst_n" : "enable", low_widths[width]);
                    break_idle(by_reset, break_offsets[index], low_widths[width], NEVER, 20);
                end

        // collect the counts
        #1;
        checks = checks + free.checks + gated.checks + short_free.checks
                 + short_gated.checks + long_gated.checks + window_free.checks
                 + window_gated.checks + short_window_free.checks + short_window_gated.checks
                 + one_window_gated.checks;
        failures = failures + free.failures + gated.failures + short_free.failures
                   + short_gated.failures + long_gated.failures + window_free.failures
                   + window_gated.failures + short_window_free.failures
                   + short_window_gated.failures + one_window_gated.failures;
        $display("sequencer_tb: %0d cycles", cycles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

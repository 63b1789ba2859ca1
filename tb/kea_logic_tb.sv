// Logic top testbench

`timescale 1ns / 1ps

module kea_logic_tb;

    localparam real HALF_PERIOD_NS = 25.0;
    localparam real GATE_DELAY_NS  = 0.1;
    localparam real DATA_DELAY_NS  = 15.0;

    localparam logic [7:0]  ADDRESS = 8'h3C;
    localparam logic [15:0] SYNC    = 16'b1110_1101_0001_1000;
    localparam int PREAMBLE_BITS = 8;
    localparam int GAP = 6;
    localparam int BODY = 16 + 48;

    // Ready is first high at enable edge READY_EDGE, and the listen window
    // closes on the edge that samples its half-symbol N_LISTEN.
    localparam int N_PRE      = 4;
    localparam int N_TRACK    = 9;
    localparam int N_SETTLE   = 1;
    localparam int N_LISTEN   = 128;
    localparam int READY_EDGE = 2 + N_PRE + N_TRACK + N_SETTLE;

    localparam int ACCEPT_CYCLES = 3;
    localparam int RANDOM_CHUNKS = 16;
    localparam int RANDOM_CHUNK  = 62500;
    localparam int RANDOM_SEED   = 7731;
    localparam int PRINT_LIMIT   = 100;
    localparam int CYCLE_LIMIT   = 2000000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       listen = 1'b0;
    logic       wake_ack = 1'b0;
    logic       rx_data = 1'b0;
    logic [7:0] addr = ADDRESS;
    logic       clk_seq;
    logic       bias_en, precharge, track, clk_en, ready, idle, wake_cpu, cmd_valid;
    logic [7:0] cmd;

    string scenario = "power-up";
    int    cycle = 0;
    int    popped_cycle = 0;
    int    enable_edge = 0;
    int    checks = 0;
    int    missed = 0;
    int    false_wakes = 0;
    int    frames_expected = 0;
    int    phase_frames[2] = '{0, 0};

    // half-symbols to send, one a cycle, each with the command that the edge
    // sampling it must accept, or -1
    bit    line[$];
    int    line_commands[$];

    // accepts due, by the cycle that samples the check's last half-symbol
    int    due_cycles[$];
    int    due_commands[$];
    bit    due_seen[$];
    bit    wake_allowed = 1'b0;
    bit    wake_flagged = 1'b0;

    // random data and the accepts that the reference decoder finds in it
    bit    random_line[$];
    int    random_commands[$];
    int    sync_ends[$];

    always #HALF_PERIOD_NS clk = ~clk;

    // gate the clock with enable through a kit gate, as in the macro
    assign #GATE_DELAY_NS clk_seq = clk & enable;

    kea_logic #(
        .N_PRE(N_PRE), .N_TRACK(N_TRACK), .N_SETTLE(N_SETTLE), .N_LISTEN(N_LISTEN)
    ) dut (
        .clk(clk_seq), .rst_n(rst_n), .enable(enable), .listen(listen), .wake_ack(wake_ack),
        .rx_data(rx_data), .addr(addr),
        .bias_en(bias_en), .precharge(precharge), .track(track), .clk_en(clk_en),
        .ready(ready), .idle(idle), .wake_cpu(wake_cpu), .cmd_valid(cmd_valid), .cmd(cmd)
    );

    // CRC-8 a byte at a time
    function automatic logic [7:0] crc_byte(input logic [7:0] crc, input logic [7:0] data);
        crc = crc ^ data;
        repeat (8)
            crc = crc[7] ? {crc[6:0], 1'b0} ^ 8'h07 : {crc[6:0], 1'b0};
        return crc;
    endfunction

    function automatic logic [7:0] check_byte(input logic [7:0] address, input logic [7:0] command);
        return crc_byte(crc_byte(8'h00, address), command);
    endfunction

    task automatic missed_event(string what);
        missed = missed + 1;
        if (missed <= PRINT_LIMIT)
            $display("MISSED at %t: %s (%s)", $realtime, what, scenario);
        if (missed == PRINT_LIMIT + 1)
            $display("kea_logic_tb: further missed frames are counted but not printed");
    endtask

    task automatic false_event(string what);
        false_wakes = false_wakes + 1;
        if (false_wakes <= PRINT_LIMIT)
            $display("FALSE at %t: %s (%s)", $realtime, what, scenario);
        if (false_wakes == PRINT_LIMIT + 1)
            $display("kea_logic_tb: further false wakes are counted but not printed");
    endtask

    // send the next half-symbol 15 ns after each edge, zero when none is queued
    always @(posedge clk) begin
        cycle = cycle + 1;
        if (cycle > CYCLE_LIMIT)
            $fatal(1, "kea_logic_tb: no end after %0d cycles", CYCLE_LIMIT);
        #DATA_DELAY_NS;
        popped_cycle = cycle;
        if (line.size() > 0) begin
            rx_data = line.pop_front();
            if (line_commands[0] >= 0) begin
                due_cycles.push_back(cycle + 1);
                due_commands.push_back(line_commands[0]);
                due_seen.push_back(1'b0);
            end
            void'(line_commands.pop_front());
        end else
            rx_data = 1'b0;
    end

    // judge cmd_valid and wake_cpu once a cycle
    always @(negedge clk) begin
        bit matched;
        checks = checks + 1;

        // wake_cpu may rise from the edge that samples an expected check
        if (due_cycles.size() > 0 && cycle >= due_cycles[0])
            wake_allowed = 1'b1;

        // match each cmd_valid to an expected frame
        if (cmd_valid !== 1'b0) begin
            matched = 1'b0;
            foreach (due_cycles[index])
                if (!matched && !due_seen[index] && cmd_valid === 1'b1
                    && cmd === 8'(due_commands[index])
                    && cycle >= due_cycles[index] && cycle < due_cycles[index] + ACCEPT_CYCLES) begin
                    due_seen[index] = 1'b1;
                    matched = 1'b1;
                end
            if (!matched) begin
                false_event($sformatf("cmd_valid = %b with cmd = %h", cmd_valid, cmd));
                wake_flagged = 1'b1;
            end
        end

        // count an unexpected wake_cpu once until it falls
        if (wake_cpu === 1'b0)
            wake_flagged = 1'b0;
        else if (!wake_allowed && !wake_flagged) begin
            false_event($sformatf("wake_cpu = %b", wake_cpu));
            wake_flagged = 1'b1;
        end

        // close the windows that end in this cycle
        while (due_cycles.size() > 0 && cycle >= due_cycles[0] + ACCEPT_CYCLES - 1) begin
            checks = checks + 1;
            if (!due_seen[0])
                missed_event($sformatf("no cmd_valid with cmd = %h for the check sampled at cycle %0d",
                                       8'(due_commands[0]), due_cycles[0]));
            else if (wake_cpu !== 1'b1)
                missed_event($sformatf("wake_cpu = %b after the frame with cmd = %h", wake_cpu,
                                       8'(due_commands[0])));
            void'(due_cycles.pop_front());
            void'(due_commands.pop_front());
            void'(due_seen.pop_front());
        end
    end

    task automatic at_edge();
        @(posedge clk);
        #1;
    endtask

    // cycle whose edge samples a half-symbol queued now
    function automatic int next_sample();
        return (popped_cycle == cycle ? cycle + 2 : cycle + 1) + line.size();
    endfunction

    task automatic send(bit value, int command = -1);
        line.push_back(value);
        line_commands.push_back(command);
    endtask

    task automatic pad_to(int sample_cycle);
        if (next_sample() > sample_cycle)
            $fatal(1, "kea_logic_tb: cycle %0d is already taken (%s)", sample_cycle, scenario);
        while (next_sample() < sample_cycle)
            send(1'b0);
    endtask

    // Queue the preamble, the sync and the frame, with up to two body
    // half-symbols inverted (index 0 is the sync's first)
    task automatic send_body(logic [7:0] address, logic [7:0] command, int flip_first,
                             int flip_second, bit accepted);
        logic [0:BODY-1] body;
        logic [23:0]     frame;
        frame = {address, command, check_byte(address, command)};
        body[0:15] = SYNC;
        for (int bit_index = 0; bit_index < 24; bit_index++) begin
            body[16 + 2 * bit_index] = frame[23 - bit_index];
            body[17 + 2 * bit_index] = !frame[23 - bit_index];
        end
        if (flip_first >= 0)
            body[flip_first] = !body[flip_first];
        if (flip_second >= 0)
            body[flip_second] = !body[flip_second];

        repeat (PREAMBLE_BITS) begin
            send(1'b1);
            send(1'b0);
        end
        for (int index = 0; index < BODY - 1; index++)
            send(body[index]);
        send(body[BODY - 1], accepted ? int'(command) : -1);
        if (accepted)
            frames_expected = frames_expected + 1;
    endtask

    // Queue a gap and a frame whose sync starts on the given phase of the
    // edges counted from enable
    task automatic send_frame(logic [7:0] address, logic [7:0] command, int phase,
                              int flip_first, int flip_second, bit accepted);
        repeat (GAP)
            send(1'b0);
        if ((next_sample() + 2 * PREAMBLE_BITS - enable_edge) % 2 != phase)
            send(1'b0);
        phase_frames[phase] = phase_frames[phase] + 1;
        send_body(address, command, flip_first, flip_second, accepted);
    endtask

    // Queue a frame whose sync ends on the given cycle's edge
    task automatic send_frame_at(int sync_end, logic [7:0] command, bit accepted);
        pad_to(sync_end - 15 - 2 * PREAMBLE_BITS);
        send_body(ADDRESS, command, -1, -1, accepted);
    endtask

    // Wait until every half-symbol is sent and every expected accept is judged
    task automatic drain();
        while (line.size() > 0 || due_cycles.size() > 0)
            at_edge();
        repeat (4)
            at_edge();
    endtask

    // Pulse wake_ack with the clock running and check that wake_cpu falls
    task automatic clear_wake();
        drain();
        #5 wake_ack = 1'b1;
        #1 checks = checks + 1;
        if (wake_cpu !== 1'b0)
            false_event($sformatf("wake_cpu = %b with wake_ack high", wake_cpu));
        wake_allowed = 1'b0;
        wake_flagged = wake_cpu !== 1'b0;
        #4 wake_ack = 1'b0;
    endtask

    // Restart with enable, raised while the clock is low
    task automatic power_up(bit listen_mode);
        enable = 1'b0;
        listen = listen_mode;
        rst_n  = 1'b1;
        repeat (2)
            at_edge();
        #29 enable = 1'b1;
        enable_edge = cycle + 1;
        at_edge();
    endtask

    function automatic int first_sample();
        return enable_edge + READY_EDGE;
    endfunction

    function automatic int window_close();
        return enable_edge + READY_EDGE + N_LISTEN - 1;
    endfunction

    task automatic expect_held(logic [7:0] command, string when);
        checks = checks + 1;
        if (cmd !== command)
            missed_event($sformatf("cmd = %h %s, expected %h", cmd, when, command));
        if (wake_cpu !== 1'b1)
            missed_event($sformatf("wake_cpu = %b %s", wake_cpu, when));
        if (cmd_valid !== 1'b0)
            false_event($sformatf("cmd_valid = %b %s", cmd_valid, when));
    endtask

    // Scan the random data as a correct correlator would: each sync starts a
    // frame, which a later sync within its 48 half-symbols abandons
    task automatic reference_decode();
        logic [15:0] window;
        logic [23:0] frame;
        bit          good;
        int          start;
        window = '0;
        foreach (random_line[index]) begin
            window = {window[14:0], random_line[index]};
            if (window == SYNC)
                sync_ends.push_back(index);
        end
        foreach (sync_ends[found]) begin
            start = sync_ends[found];
            if (start + 48 >= random_line.size())
                continue;
            if (found + 1 < sync_ends.size() && sync_ends[found + 1] <= start + 48)
                continue;
            good = 1'b1;
            for (int bit_index = 0; bit_index < 24; bit_index++) begin
                if (random_line[start + 1 + 2 * bit_index] == random_line[start + 2 + 2 * bit_index])
                    good = 1'b0;
                frame[23 - bit_index] = random_line[start + 1 + 2 * bit_index];
            end
            if (good && frame[23:16] == ADDRESS && frame[7:0] == check_byte(frame[23:16], frame[15:8]))
                random_commands[start + 48] = frame[15:8];
        end
        $display("kea_logic_tb: %0d syncs in the random data", sync_ends.size());
    endtask

    logic [7:0]  standard[9] = '{"1", "2", "3", "4", "5", "6", "7", "8", "9"};
    logic [7:0]  crc;
    logic [7:0]  random_command;
    logic [23:0] random_frame;
    int          pair_count;
    int          random_seed;
    int          random_frames;
    int          random_accepts;
    int          random_word;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // check the reference CRC on the standard string
        crc = 8'h00;
        foreach (standard[index])
            crc = crc_byte(crc, standard[index]);
        if (crc !== 8'hF4)
            $fatal(1, "kea_logic_tb: the reference CRC of 123456789 is %h, not f4", crc);

        // power-up
        repeat (2)
            at_edge();
        rst_n = 1'b1;

        // clean frames at every command and both phases
        scenario = "clean frames";
        $display("kea_logic_tb: clean frames to address %h, every command at both phases", ADDRESS);
        power_up(1'b0);
        pad_to(first_sample());
        for (int command = 0; command < 256; command++)
            for (int phase = 0; phase < 2; phase++)
                send_frame(ADDRESS, command, phase, -1, -1, 1'b1);
        clear_wake();

        // every other address, then one clean frame
        scenario = "other addresses";
        $display("kea_logic_tb: clean frames to the 255 other addresses from cycle %0d", cycle);
        for (int address = 0; address < 256; address++)
            if (address != ADDRESS)
                send_frame(address, address ^ 8'h5A, address % 2, -1, -1, 1'b0);
        send_frame(ADDRESS, 8'h81, 0, -1, -1, 1'b1);
        clear_wake();

        // one corrupted half-symbol, then one clean frame
        scenario = "single corrupted half-symbols";
        $display("kea_logic_tb: one corrupted half-symbol at each of %0d places and both phases from cycle %0d",
                 BODY, cycle);
        for (int phase = 0; phase < 2; phase++)
            for (int index = 0; index < BODY; index++)
                send_frame(ADDRESS, 8'(index * 3 + phase), phase, index, -1, 1'b0);
        send_frame(ADDRESS, 8'h7E, 1, -1, -1, 1'b1);
        clear_wake();

        // every pair of corrupted half-symbols, then one clean frame
        scenario = "corrupted pairs";
        $display("kea_logic_tb: every pair of corrupted half-symbols from cycle %0d", cycle);
        pair_count = 0;
        for (int first = 0; first < BODY; first++)
            for (int second = first + 1; second < BODY; second++) begin
                send_frame(ADDRESS, 8'(pair_count), pair_count % 2, first, second, 1'b0);
                pair_count = pair_count + 1;
            end
        send_frame(ADDRESS, 8'hE7, 0, -1, -1, 1'b1);
        clear_wake();
        $display("kea_logic_tb: %0d pairs sent", pair_count);

        // random data with frames placed in it, judged by the reference decoder
        scenario = "random data";
        random_seed = RANDOM_SEED;
        random_word = $urandom(random_seed);
        for (int chunk = 0; chunk < RANDOM_CHUNKS; chunk++) begin
            for (int index = 0; index < RANDOM_CHUNK; index++) begin
                if (index % 32 == 0)
                    random_word = $urandom;
                random_line.push_back(random_word[index % 32]);
            end
            random_frames = random_frames + 1;
            random_command = $urandom;
            random_frame = {ADDRESS, random_command, check_byte(ADDRESS, random_command)};
            repeat (PREAMBLE_BITS) begin
                random_line.push_back(1'b1);
                random_line.push_back(1'b0);
            end
            for (int index = 15; index >= 0; index--)
                random_line.push_back(SYNC[index]);
            for (int index = 23; index >= 0; index--) begin
                random_line.push_back(random_frame[index]);
                random_line.push_back(!random_frame[index]);
            end
        end
        foreach (random_line[index])
            random_commands.push_back(-1);
        reference_decode();
        foreach (random_commands[index])
            if (random_commands[index] >= 0)
                random_accepts = random_accepts + 1;
        $display("kea_logic_tb: %0d random half-symbols from seed %0d with %0d frames placed, %0d accepts expected, from cycle %0d",
                 RANDOM_CHUNKS * RANDOM_CHUNK, RANDOM_SEED, random_frames, random_accepts, cycle);
        power_up(1'b0);
        pad_to(first_sample());
        foreach (random_line[index])
            send(random_line[index], random_commands[index]);
        frames_expected = frames_expected + random_accepts;
        clear_wake();

        // listen mode, the sync ending inside and just outside the window
        scenario = "listen, sync early in the window";
        $display("kea_logic_tb: listen mode from cycle %0d", cycle);
        power_up(1'b1);
        send_frame_at(first_sample() + 16, 8'h11, 1'b1);
        send_frame_at(window_close() + 40, 8'h12, 1'b1);
        clear_wake();

        scenario = "listen, sync ending on the window's last half-symbol";
        power_up(1'b1);
        send_frame_at(window_close(), 8'h21, 1'b1);
        clear_wake();

        scenario = "listen, sync ending on the window's last half-symbol but one";
        power_up(1'b1);
        send_frame_at(window_close() - 1, 8'h31, 1'b1);
        clear_wake();

        scenario = "listen, sync ending one half-symbol after the window";
        power_up(1'b1);
        send_frame_at(window_close() + 1, 8'h41, 1'b0);
        send_frame_at(window_close() + 120, 8'h42, 1'b0);
        clear_wake();

        scenario = "listen, sync ending two half-symbols after the window";
        power_up(1'b1);
        send_frame_at(window_close() + 2, 8'h51, 1'b0);
        clear_wake();

        scenario = "listen low, sync ending one half-symbol after the window";
        power_up(1'b0);
        send_frame_at(window_close() + 1, 8'h61, 1'b1);
        clear_wake();

        // wake_ack with the clock running, then with enable low
        scenario = "wake_ack";
        $display("kea_logic_tb: wake_ack, enable and rst_n from cycle %0d", cycle);
        power_up(1'b0);
        pad_to(first_sample());
        send_frame(ADDRESS, 8'h71, 0, -1, -1, 1'b1);
        clear_wake();
        send_frame(ADDRESS, 8'h72, 1, -1, -1, 1'b1);
        drain();
        #29 enable = 1'b0;
        repeat (2)
            at_edge();
        expect_held(8'h72, "with enable low");
        #5 wake_ack = 1'b1;
        #1 checks = checks + 1;
        if (wake_cpu !== 1'b0)
            false_event($sformatf("wake_cpu = %b with wake_ack high and enable low", wake_cpu));
        wake_allowed = 1'b0;
        wake_flagged = wake_cpu !== 1'b0;
        #4 wake_ack = 1'b0;

        // enable low keeps the command and wake_cpu, rst_n clears them
        scenario = "enable low after a frame";
        power_up(1'b0);
        pad_to(first_sample());
        send_frame(ADDRESS, 8'h9C, 0, -1, -1, 1'b1);
        drain();
        #29 enable = 1'b0;
        #1 expect_held(8'h9C, "just after enable fell");
        repeat (3)
            at_edge();
        expect_held(8'h9C, "three cycles after enable fell");
        power_up(1'b0);
        repeat (READY_EDGE + 4)
            at_edge();
        expect_held(8'h9C, "once enable is high again");
        #5 rst_n = 1'b0;
        #1 checks = checks + 1;
        if (cmd !== 8'h00 || wake_cpu !== 1'b0)
            false_event($sformatf("cmd = %h and wake_cpu = %b with rst_n low", cmd, wake_cpu));
        wake_allowed = 1'b0;
        wake_flagged = wake_cpu !== 1'b0;
        repeat (2)
            at_edge();

        // collect the counts
        $display("kea_logic_tb: %0d cycles, %0d frames to be accepted, syncs on phases 0 and 1 in %0d and %0d frames",
                 cycle, frames_expected, phase_frames[0], phase_frames[1]);
        $display("checks = %0d", checks);
        $display("missed_frames = %0d", missed);
        $display("false_wakes = %0d", false_wakes);
        $finish;
    end

endmodule

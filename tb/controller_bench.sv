// Self-checking testbench of replay_ctrl around the rf16x16 model

`timescale 1ns / 1ps

module controller_bench;

    localparam real PERIOD = 5.0;
    localparam real DRIVE = 0.5;
    localparam real WATCH = 1.5;
    localparam real LEAST_PHASE = 2.4;
    localparam real STRETCHED_HIGH = 7.4;
    localparam int STALL_LIMIT = 64;
    localparam int DELIVERY_LIMIT = 64;
    localparam int PD_LIMIT = 32;
    localparam int HAZARD_CYCLES = 6;
    localparam int RELEASE_CYCLES = 2;
    localparam int FLAG_CYCLES = 8;
    localparam int STRETCH_CYCLES = 4;
    localparam int REISSUE_EDGES = 12;
    localparam int RANDOM_REQUESTS = 6000;
    localparam int WATCHDOG_CYCLES = 200000;
    localparam int IDS = 4096;

    // clock and reset
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // core side
    logic        read_valid = 1'b0;
    logic [3:0]  read_address = 4'd0;
    logic        write_valid = 1'b0;
    logic [3:0]  write_address = 4'd0;
    logic [15:0] write_data = 16'h0000;
    logic        power_down_request = 1'b0;
    wire         ready;
    wire  [15:0] read_data;
    wire         read_data_valid;
    wire         power_down;
    wire  [15:0] replays;

    // macro side
    wire         macro_clk;
    wire  [3:0]  macro_raddr;
    wire         macro_ren;
    wire  [3:0]  macro_waddr;
    wire         macro_wen;
    wire  [15:0] macro_wdata;
    wire         macro_pd;
    wire  [15:0] macro_rdata;
    wire         model_err;

    // ERR as the controller sees it; err_inject mimics power-up states and a replay's own flag
    logic err_inject = 1'b0;
    wire  macro_err = model_err | err_inject;

    replay_ctrl dut (
        .clk(clk), .rst_n(rst_n),
        .read_valid(read_valid), .read_address(read_address),
        .write_valid(write_valid), .write_address(write_address), .write_data(write_data),
        .ready(ready), .read_data(read_data), .read_data_valid(read_data_valid),
        .power_down_request(power_down_request), .power_down(power_down), .replays(replays),
        .macro_clk(macro_clk), .macro_raddr(macro_raddr), .macro_ren(macro_ren),
        .macro_waddr(macro_waddr), .macro_wen(macro_wen), .macro_wdata(macro_wdata),
        .macro_pd(macro_pd), .macro_rdata(macro_rdata), .macro_err(macro_err)
    );

    rf16x16_model macro (
        .CLK(macro_clk), .RADDR(macro_raddr), .REN(macro_ren),
        .WADDR(macro_waddr), .WEN(macro_wen), .WDATA(macro_wdata),
        .PD(macro_pd), .RDATA(macro_rdata), .ERR(model_err)
    );

    // failures and figures
    int failures = 0;
    int replays_checked = 0;
    int flags_due = 0;
    int errs_stray = 0;

    // Icarus 13 gives $isunknown of a concatenation of three or more items as 1, so the bench
    // reduces the bits instead
    function automatic bit unknown(input logic [63:0] bits);
        return (^bits) === 1'bx;
    endfunction

    task automatic fail(input string reason);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, reason);
    endtask

    // core clock count from reset release
    bit running = 1'b0;
    int cycle = 0;

    // Shadow array and reads awaiting delivery

    logic [15:0] shadow [16];
    int          next_id = 0;
    int          pending_id [$];
    logic [3:0]  pending_row [$];
    logic [15:0] pending_word [$];
    int          pending_cycle [$];
    bit          id_flagged [IDS];
    int          id_flag_edge [IDS];
    bit          id_replayed [IDS];
    bit          id_overdue [IDS];
    int          delivered = 0;

    // accepted writes not yet registered at the macro, for order and the held-write allowance
    logic [3:0]  unissued_row [$];
    logic [15:0] unissued_word [$];
    int          unissued_cycle [$];
    int          held_release_cycle = -1000;

    function automatic bit read_outstanding(input logic [3:0] row);
        for (int i = 0; i < pending_row.size(); i++)
            if (pending_row[i] == row) return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit write_held;
        for (int i = 0; i < unissued_row.size(); i++)
            if (read_outstanding(unissued_row[i])) return 1'b1;
        return 1'b0;
    endfunction

    // Core-side checks at every clk rising edge

    int          last_flag_cycle = -1000;
    int          last_stretch_cycle = -1000;
    int          pd_fall_cycle = -1000;
    logic        request_before = 1'b0;
    logic [15:0] replays_before = 16'd0;

    real         core_check_time = -1.0;

    always @(posedge clk) if (running) begin
        logic allowed;
        cycle++;
        core_check_time = $realtime;

        if (unknown({ready, read_data_valid, power_down}))
            fail($sformatf("unknown handshake: ready %b, read_data_valid %b, power_down %b",
                           ready, read_data_valid, power_down));

        // delivery, in acceptance order and exactly once
        if (read_data_valid === 1'b1) begin
            if (pending_id.size() == 0) begin
                fail($sformatf("read_data_valid with no read outstanding (data %h)", read_data));
            end else begin
                int id;
                logic [3:0] row;
                logic [15:0] word;
                id = pending_id.pop_front();
                row = pending_row.pop_front();
                word = pending_word.pop_front();
                void'(pending_cycle.pop_front());
                delivered++;
                if (read_data !== word)
                    fail($sformatf("read %0d of row %0d delivered %h, expected %h",
                                   id, row, read_data, word));
                else if (id_flagged[id % IDS] && id_replayed[id % IDS])
                    replays_checked++;
                if (id_flagged[id % IDS] && !id_replayed[id % IDS])
                    fail($sformatf("read %0d of row %0d delivered with no reissue after its ERR",
                                   id, row));
            end
        end

        // acceptance: the read comes before the write of the same edge
        if (ready === 1'b1) begin
            if (power_down_request === 1'b1 && request_before === 1'b1)
                fail("ready high while power_down_request has been high for a cycle");
            if (read_valid) begin
                pending_id.push_back(next_id);
                pending_row.push_back(read_address);
                pending_word.push_back(shadow[read_address]);
                pending_cycle.push_back(cycle);
                id_flagged[next_id % IDS] = 1'b0;
                id_replayed[next_id % IDS] = 1'b0;
                id_overdue[next_id % IDS] = 1'b0;
                next_id++;
            end
            if (write_valid) begin
                unissued_row.push_back(write_address);
                unissued_word.push_back(write_data);
                unissued_cycle.push_back(cycle);
                shadow[write_address] = write_data;
            end
        end else if (ready === 1'b0) begin
            // one read and one write a clock unless ERR, power-down or a held write says otherwise
            allowed = cycle <= 2
                      || power_down_request === 1'b1 || request_before === 1'b1
                      || macro_pd === 1'b1 || cycle - pd_fall_cycle <= 3
                      || cycle - last_flag_cycle <= FLAG_CYCLES
                      || cycle - last_stretch_cycle <= STRETCH_CYCLES
                      || write_held() || (write_valid && read_outstanding(write_address))
                      || cycle - held_release_cycle <= RELEASE_CYCLES;
            if (!allowed)
                fail("ready low with no ERR, power-down or held write");
        end

        // every accepted read delivered in bounded time
        if (pending_id.size() > 0 && cycle - pending_cycle[0] > DELIVERY_LIMIT
            && !id_overdue[pending_id[0] % IDS]) begin
            id_overdue[pending_id[0] % IDS] = 1'b1;
            fail($sformatf("read %0d of row %0d not delivered within %0d cycles",
                           pending_id[0], pending_row[0], DELIVERY_LIMIT));
        end

        // replay counter saturates, never falls
        if (unknown(replays))
            fail("replays unknown");
        else if (replays < replays_before)
            fail($sformatf("replays fell from %0d to %0d", replays_before, replays));
        replays_before = replays;

        request_before = power_down_request;
    end

    // Macro pins at every macro_clk rising edge

    int          edge_count = 0;
    real         last_edge_time = -1.0;
    bit          read_now = 1'b0, read_one = 1'b0;
    logic [3:0]  row_now, row_one;
    bit          write_now = 1'b0;
    int          wake_edges = 2;
    int          wake_first_access = 0;
    int          flagged_rows [16];
    int          flagged_edge [16];
    int          row_reads [16];
    bit          replay_phase_check = 1'b0;
    real         replay_edge_time;

    // directed droop and ERR injection
    real         nominal_vdd;
    real         droop_vdd;
    bit          droop_armed = 1'b0;
    bit          droop_watch = 1'b0;
    logic [3:0]  droop_row;
    int          droop_cycles = 0;
    int          late_reads = 0;
    bit          inject_replay_armed = 1'b0;
    logic [3:0]  inject_replay_row;
    int          inject_edge = -1;
    bit          inject_stray_armed = 1'b0;
    logic [3:0]  inject_stray_row;

    always @(posedge macro_clk) if (running) begin
        bit registered_read, registered_write;
        bit due_read;
        logic [3:0] due_row;
        logic err;
        int first;

        edge_count++;
        last_edge_time = $realtime;
        err = macro_err;

        if (unknown({macro_ren, macro_wen, macro_pd}))
            fail($sformatf("unknown macro control: REN %b, WEN %b, PD %b",
                           macro_ren, macro_wen, macro_pd));

        // the read registered two edges ago has its ERR due now
        due_read = read_one;
        due_row = row_one;
        read_one = read_now;
        row_one = row_now;

        // power-down and the two ignored edges after it
        registered_read = 1'b0;
        registered_write = 1'b0;
        if (macro_pd === 1'b1) begin
            wake_edges = 0;
            wake_first_access = 0;
        end else if (wake_edges < 2) begin
            wake_edges++;
            if (macro_ren === 1'b1 || macro_wen === 1'b1)
                fail($sformatf("access registered at rising edge %0d after PD fell", wake_edges));
        end else begin
            registered_read = macro_ren === 1'b1;
            registered_write = macro_wen === 1'b1;
            if (wake_first_access == 0) begin
                wake_edges++;
                if (registered_read || registered_write) wake_first_access = wake_edges;
            end
        end

        // ERR acted on only when due for an issued read
        if (err === 1'b1 && due_read && macro_pd !== 1'b1) begin
            flags_due++;
            last_flag_cycle = cycle;
            flagged_rows[due_row]++;
            flagged_edge[due_row] = edge_count;
            // A read delivered at this edge may not have left the queue yet, as the core-side
            // block can run after this one, so it is skipped. A read behind one already flagged
            // is reissued with it, not replayed on its own.
            first = (read_data_valid === 1'b1 && core_check_time != $realtime) ? 1 : 0;
            for (int i = first; i < pending_id.size(); i++) begin
                if (pending_row[i] == due_row) begin
                    id_flagged[pending_id[i] % IDS] = 1'b1;
                    id_replayed[pending_id[i] % IDS] = 1'b0;
                    id_flag_edge[pending_id[i] % IDS] = edge_count;
                    break;
                end
                if (id_flagged[pending_id[i] % IDS]) break;
            end
        end else if (err === 1'b1) begin
            errs_stray++;
        end else if (err !== 1'b0 && due_read) begin
            fail("ERR unknown where a read's ERR is due");
        end

        // reads: same-row pair, replays
        if (registered_read) begin
            if (unknown(macro_raddr)) fail("unknown read address registered");
            row_reads[macro_raddr]++;
            if (registered_write && macro_waddr === macro_raddr)
                fail($sformatf("read and write of row %0d registered together", macro_raddr));
            // a read registered at the flag's own edge was issued before the flag, so only a
            // later one is the replay
            if (flagged_rows[macro_raddr] > 0 && flagged_edge[macro_raddr] < edge_count) begin
                flagged_rows[macro_raddr] = 0;
                replay_phase_check = 1'b1;
                replay_edge_time = $realtime;
                for (int i = 0; i < pending_id.size(); i++)
                    if (pending_row[i] == macro_raddr && id_flagged[pending_id[i] % IDS]
                        && id_flag_edge[pending_id[i] % IDS] < edge_count) begin
                        id_replayed[pending_id[i] % IDS] = 1'b1;
                        break;
                    end
            end
        end

        // writes: never over a read still awaiting its ERR
        if (registered_write) begin
            if (unknown({macro_waddr, macro_wdata})) fail("unknown write address or data registered");
            if (read_one && row_one === macro_waddr)
                fail($sformatf("write of row %0d registered while its read of the last edge awaits ERR",
                               macro_waddr));
            if (flagged_rows[macro_waddr] > 0)
                fail($sformatf("write of row %0d registered before its flagged read was replayed",
                               macro_waddr));
            if (unissued_row.size() == 0) begin
                fail($sformatf("write of row %0d registered with no write accepted", macro_waddr));
            end else begin
                if (unissued_row[0] !== macro_waddr || unissued_word[0] !== macro_wdata)
                    fail($sformatf("write of %h to row %0d registered where %h to row %0d was next",
                                   macro_wdata, macro_waddr, unissued_word[0], unissued_row[0]));
                if (cycle - unissued_cycle[0] > RELEASE_CYCLES)
                    held_release_cycle = cycle;
                void'(unissued_row.pop_front());
                void'(unissued_word.pop_front());
                void'(unissued_cycle.pop_front());
            end
        end

        // a flagged read is reissued soon
        for (int row = 0; row < 16; row++)
            if (flagged_rows[row] > 0 && edge_count - flagged_edge[row] == REISSUE_EDGES)
                fail($sformatf("flagged read of row %0d not reissued within %0d edges",
                               row, REISSUE_EDGES));

        read_now = registered_read;
        row_now = macro_raddr;
        write_now = registered_write;

        // directed droop: the read must be late by the model's own access time
        if (droop_watch) begin
            droop_watch = 1'b0;
            if (registered_read && macro_raddr == droop_row) begin
                droop_armed = 1'b0;
                if (macro.access_ns > PERIOD / 2.0 + 0.2 && macro.access_ns < PERIOD - 0.2)
                    late_reads++;
                else
                    fail($sformatf("droop left the read of row %0d outside the window (access %0.3f ns)",
                                   droop_row, macro.access_ns));
            end
        end

        // directed ERR: the replay's own flag, or a stray flag one edge after a read
        if (inject_replay_armed && registered_read && macro_raddr == inject_replay_row
            && replay_phase_check) begin
            inject_replay_armed = 1'b0;
            inject_edge = edge_count + 2;
        end
        if (inject_stray_armed && registered_read && macro_raddr == inject_stray_row) begin
            inject_stray_armed = 1'b0;
            inject_edge = edge_count + 1;
        end
        if (edge_count == inject_edge) begin
            inject_edge = -1;
            #0.5 err_inject = 1'b0;
        end
    end

    always @(negedge macro_clk) if (running && inject_edge == edge_count + 1)
        err_inject = 1'b1;

    // PD entry and exit
    always @(posedge macro_pd) if (running) begin
        if ($realtime - last_edge_time > 0.01)
            fail("PD raised away from a macro clock rising edge");
        if (write_now)
            fail("PD raised at an edge that registers a write");
        if (read_now || read_one)
            fail("PD raised with a read in flight");
        for (int row = 0; row < 16; row++)
            if (flagged_rows[row] > 0)
                fail($sformatf("PD raised with the flagged read of row %0d not replayed", row));
    end

    always @(negedge macro_pd) if (running) pd_fall_cycle = cycle;

    // Macro clock phases

    real last_clock_change = -1.0;
    int  stretched_phases = 0;
    bit  stretched_before = 1'b0;
    string level [2] = '{"high", "low"};

    always @(macro_clk) if (running) begin
        real phase;
        if (macro_clk !== 1'b0 && macro_clk !== 1'b1) begin
            fail("macro_clk unknown");
        end else begin
            if (last_clock_change >= 0.0) begin
                phase = $realtime - last_clock_change;
                if (phase < LEAST_PHASE)
                    fail($sformatf("macro_clk %s phase of %0.3f ns", level[macro_clk], phase));
                if (macro_clk == 1'b0 && phase > PERIOD / 2.0 + 0.5) begin
                    stretched_phases++;
                    if (cycle - last_flag_cycle > FLAG_CYCLES && !stretched_before)
                        fail("macro_clk stretched with no flagged read");
                    stretched_before = 1'b1;
                    last_stretch_cycle = cycle;
                end else if (macro_clk == 1'b0) begin
                    stretched_before = 1'b0;
                end
            end
            if (macro_clk == 1'b0 && replay_phase_check) begin
                replay_phase_check = 1'b0;
                if ($realtime - replay_edge_time < STRETCHED_HIGH)
                    fail($sformatf("replay registered on a high phase of %0.3f ns",
                                   $realtime - replay_edge_time));
            end
            last_clock_change = $realtime;
        end
    end

    // Droop: a window of cycles, or the next read of one row

    always @(posedge clk) begin
        #(WATCH);
        if (droop_cycles > 0) begin
            macro.vdd = droop_vdd;
            droop_cycles--;
        end else if (droop_armed && macro_ren === 1'b1 && macro_raddr === droop_row) begin
            macro.vdd = droop_vdd;
            droop_watch = 1'b1;
        end else begin
            macro.vdd = nominal_vdd;
        end
    end

    // Core-side stimulus

    integer seed = 32'd20240611;

    function automatic int unsigned pick(input int unsigned range);
        return $unsigned($random(seed)) % range;
    endfunction

    // requests
    task automatic drive(input logic rv, input logic [3:0] ra,
                         input logic wv, input logic [3:0] wa, input logic [15:0] wd);
        read_valid = rv;
        read_address = ra;
        write_valid = wv;
        write_address = wa;
        write_data = wd;
    endtask

    // present a request from the drive time and return at the drive time after its acceptance
    task automatic present(input logic rv, input logic [3:0] ra,
                           input logic wv, input logic [3:0] wa, input logic [15:0] wd);
        drive(rv, ra, wv, wa, wd);
        accepted();
    endtask

    task automatic accepted;
        int waited;
        waited = 0;
        forever begin
            @(posedge clk);
            if (ready === 1'b1) break;
            waited++;
            if (waited >= STALL_LIMIT) begin
                fail($sformatf("request not accepted within %0d cycles", STALL_LIMIT));
                break;
            end
        end
        #(DRIVE);
        read_valid = 1'b0;
        write_valid = 1'b0;
    endtask

    task automatic read(input logic [3:0] row);
        present(1'b1, row, 1'b0, 4'd0, 16'h0000);
    endtask

    task automatic write(input logic [3:0] row, input logic [15:0] word);
        present(1'b0, 4'd0, 1'b1, row, word);
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(posedge clk);
        #(DRIVE);
    endtask

    // wait until every accepted read is delivered
    task automatic drain(input string what);
        int waited;
        waited = 0;
        while (pending_id.size() > 0 && waited < DELIVERY_LIMIT) begin
            @(posedge clk);
            waited++;
        end
        idle(1);
        if (pending_id.size() > 0)
            fail($sformatf("%s: %0d reads still outstanding", what, pending_id.size()));
    endtask

    // raise power_down_request, hold PD for some cycles, then wake; with a request pending
    // from before the wake, its access must be registered at the third rising edge
    task automatic sleep(input int hold, input bit with_request, input bit inject_wake,
                         input logic [3:0] row, input logic [15:0] word);
        int waited;
        power_down_request = 1'b1;
        waited = 0;
        while (macro_pd !== 1'b1 && waited < PD_LIMIT) begin
            @(posedge clk);
            #(DRIVE);
            waited++;
        end
        if (macro_pd !== 1'b1) begin
            fail($sformatf("PD not raised within %0d cycles of the request", PD_LIMIT));
            power_down_request = 1'b0;
            return;
        end
        if (pending_id.size() > 0)
            idle(1);
        if (pending_id.size() > 0)
            fail($sformatf("PD raised with %0d reads undelivered", pending_id.size()));

        if (with_request) drive(1'b1, row, 1'b1, row ^ 4'd8, word);
        idle(hold);
        power_down_request = 1'b0;
        if (inject_wake) err_inject = 1'b1;
        if (with_request) begin
            accepted();
            waited = 0;
            while (wake_first_access == 0 && waited < 4) begin
                idle(1);
                waited++;
            end
            if (wake_first_access != 3)
                fail($sformatf("first access after PD fell registered at rising edge %0d, not 3",
                               wake_first_access));
        end else begin
            waited = 0;
            while (macro_pd !== 1'b0 && waited < PD_LIMIT) begin
                @(posedge clk);
                #(DRIVE);
                waited++;
            end
            if (macro_pd !== 1'b0)
                fail($sformatf("PD not lowered within %0d cycles of the request falling", PD_LIMIT));
            if (inject_wake) idle(4);
        end
        err_inject = 1'b0;
    endtask

    // droop level from the model: a read late by half the evaluate phase
    task automatic access_at(input real volts, output real access);
        macro.vdd = volts;
        #0.001;
        access = macro.access_ns;
    endtask

    task automatic find_droop;
        real low, high, middle, access, target, at_low, at_high;
        target = PERIOD * 0.75;
        low = 0.5;
        high = nominal_vdd;
        access_at(low, at_low);
        access_at(high, at_high);
        if (at_high >= PERIOD / 2.0 || at_low <= target) begin
            fail($sformatf("no supply between %0.2f and %0.2f V gives an access of %0.2f ns",
                           low, high, target));
            droop_vdd = nominal_vdd;
        end else begin
            repeat (40) begin
                middle = (low + high) / 2.0;
                access_at(middle, access);
                if (access > target) low = middle;
                else high = middle;
            end
            droop_vdd = high;
        end
        access_at(droop_vdd, access);
        $display("droop: %0.4f V, access %0.3f ns against %0.3f ns nominal", droop_vdd, access, at_high);
        access_at(nominal_vdd, access);
    endtask

    // Cases

    // the droop armed for a case must have made its read late, and that read must be replayed
    task automatic expect_replay(input string what, input int replays_at_start);
        if (droop_armed) begin
            droop_armed = 1'b0;
            fail($sformatf("%s: the droop found no read of row %0d", what, droop_row));
        end
        if (replays_checked != replays_at_start + 1)
            fail($sformatf("%s: %0d replays checked, expected 1", what,
                           replays_checked - replays_at_start));
    endtask

    task automatic fill_rows;
        for (int row = 0; row < 16; row++)
            write(row[3:0], {4{row[3:0]}} ^ 16'h5a3c);
        idle(3);
    endtask

    task automatic late_read;
        int replays_at_start;
        $display("case: late read replayed");
        replays_at_start = replays_checked;
        write(4'd5, 16'ha5c3);
        idle(3);
        droop_row = 4'd5;
        droop_armed = 1'b1;
        read(4'd5);
        read(4'd6);
        read(4'd7);
        drain("late read");
        expect_replay("late read", replays_at_start);
    endtask

    task automatic replay_flagged;
        int replays_at_start, reads_before;
        $display("case: replay with its own ERR high");
        replays_at_start = replays_checked;
        reads_before = row_reads[9];
        write(4'd9, 16'h8001);
        idle(3);
        droop_row = 4'd9;
        droop_armed = 1'b1;
        inject_replay_row = 4'd9;
        inject_replay_armed = 1'b1;
        read(4'd9);
        read(4'd10);
        drain("replay with its own ERR");
        if (inject_replay_armed) begin
            inject_replay_armed = 1'b0;
            fail("replay with its own ERR: no replay of row 9 seen");
        end
        if (row_reads[9] - reads_before < 3)
            fail($sformatf("replay with its own ERR: row 9 registered %0d times, expected 3",
                           row_reads[9] - reads_before));
        expect_replay("replay with its own ERR", replays_at_start);
    endtask

    task automatic write_behind_read;
        int replays_at_start;
        $display("case: write to a row whose read awaits its ERR");
        write(4'd3, 16'h1111);
        idle(3);
        read(4'd3);
        write(4'd3, 16'h2222);
        read(4'd3);
        drain("write behind read");

        replays_at_start = replays_checked;
        droop_row = 4'd3;
        droop_armed = 1'b1;
        read(4'd3);
        write(4'd3, 16'h4444);
        read(4'd3);
        present(1'b1, 4'd3, 1'b1, 4'd3, 16'h8888);
        read(4'd3);
        drain("write behind a flagged read");
        expect_replay("write behind a flagged read", replays_at_start);
    endtask

    task automatic same_row_pair;
        int replays_at_start;
        $display("case: read and write of one row in one cycle");
        write(4'd12, 16'hf0f0);
        idle(3);
        present(1'b1, 4'd12, 1'b1, 4'd12, 16'h0ff0);
        read(4'd12);
        present(1'b1, 4'd12, 1'b1, 4'd12, 16'hffff);
        present(1'b1, 4'd12, 1'b1, 4'd12, 16'h1234);
        read(4'd12);
        drain("same-row pair");

        replays_at_start = replays_checked;
        droop_row = 4'd12;
        droop_armed = 1'b1;
        present(1'b1, 4'd12, 1'b1, 4'd12, 16'h00ff);
        read(4'd12);
        drain("same-row pair with a flagged read");
        expect_replay("same-row pair with a flagged read", replays_at_start);
    endtask

    task automatic power_down_in_flight;
        int replays_at_start;
        $display("case: PD raised with a read in flight");
        read(4'd1);
        read(4'd2);
        present(1'b1, 4'd4, 1'b1, 4'd13, 16'hbeef);
        sleep(6, 1'b0, 1'b0, 4'd0, 16'h0000);
        read(4'd13);
        drain("PD with a read in flight");

        replays_at_start = replays_checked;
        droop_row = 4'd2;
        droop_armed = 1'b1;
        read(4'd1);
        read(4'd2);
        sleep(6, 1'b0, 1'b0, 4'd0, 16'h0000);
        drain("PD with a flagged read in flight");
        expect_replay("PD with a flagged read in flight", replays_at_start);
    endtask

    task automatic wake_third_edge;
        $display("case: wake with the first access at the third edge");
        sleep(8, 1'b1, 1'b0, 4'd5, 16'h7e57);
        read(4'd13);
        drain("wake");
    endtask

    task automatic wake_errors_ignored;
        int replays_at, stretched_at;
        $display("case: ERR from power-up states ignored");
        replays_at = replays;
        stretched_at = stretched_phases;
        sleep(5, 1'b0, 1'b1, 4'd0, 16'h0000);
        inject_stray_row = 4'd6;
        inject_stray_armed = 1'b1;
        read(4'd6);
        idle(4);
        if (inject_stray_armed) begin
            inject_stray_armed = 1'b0;
            fail("stray ERR: no read of row 6 seen");
        end
        read(4'd7);
        read(4'd8);
        drain("ERR from power-up states");
        if (replays != replays_at)
            fail($sformatf("stray ERR: replays moved from %0d to %0d", replays_at, replays));
        if (stretched_phases != stretched_at)
            fail("stray ERR: macro_clk stretched");
    endtask

    task automatic streaming;
        int stalls, reads_before;
        logic [3:0] recent [HAZARD_CYCLES];
        logic [3:0] row, target;
        $display("case: one read and one write every clock");
        for (int i = 0; i < HAZARD_CYCLES; i++) recent[i] = 4'd0;
        stalls = 0;
        reads_before = delivered;
        for (int n = 0; n < 256; n++) begin
            row = pick(16);
            target = pick(16);
            for (int tries = 0; tries < 64; tries++) begin
                bit clash;
                clash = target == row;
                for (int i = 0; i < HAZARD_CYCLES; i++) clash |= target == recent[i];
                if (!clash) break;
                target = pick(16);
            end
            for (int i = HAZARD_CYCLES - 1; i > 0; i--) recent[i] = recent[i - 1];
            recent[0] = row;
            read_valid = 1'b1;
            read_address = row;
            write_valid = 1'b1;
            write_address = target;
            write_data = $random(seed);
            @(posedge clk);
            if (ready !== 1'b1) stalls++;
            #(DRIVE);
        end
        read_valid = 1'b0;
        write_valid = 1'b0;
        drain("streaming");
        if (stalls > 0)
            fail($sformatf("streaming: ready low at %0d of 256 edges", stalls));
        if (delivered - reads_before < 256 - stalls)
            fail($sformatf("streaming: %0d reads delivered", delivered - reads_before));
    endtask

    task automatic random_mix;
        logic [3:0] last_read, row;
        logic rv, wv;
        $display("case: fixed-seed random mix of %0d requests", RANDOM_REQUESTS);
        last_read = 4'd0;
        for (int n = 0; n < RANDOM_REQUESTS; n++) begin
            int unsigned dice;
            dice = pick(1000);
            if (dice < 3) begin
                drain("random power-down");
                sleep(3 + pick(16), pick(2), 1'b0, pick(16), $random(seed));
            end else if (dice < 15 && droop_cycles == 0) begin
                droop_cycles = 1 + pick(6);
            end else if (dice < 60) begin
                idle(1 + pick(3));
            end
            rv = pick(10) < 7;
            wv = pick(10) < 6;
            row = pick(16);
            case (pick(8))
                0, 1: present(rv, row, wv, last_read, $random(seed));
                2: present(1'b1, row, wv, row, $random(seed));
                default: present(rv, row, wv, pick(16), $random(seed));
            endcase
            if (rv) last_read = row;
        end
        droop_cycles = 0;
        drain("random mix");
    endtask

    // Run

    initial begin
        for (int row = 0; row < 16; row++) begin
            shadow[row] = 16'hxxxx;
            flagged_rows[row] = 0;
            row_reads[row] = 0;
        end
        nominal_vdd = macro.vdd;
        find_droop();

        // reset, released just after a rising edge as the core does
        repeat (4) @(posedge clk);
        #(DRIVE);
        rst_n = 1'b1;
        running = 1'b1;
        idle(2);

        fill_rows();
        late_read();
        replay_flagged();
        write_behind_read();
        same_row_pair();
        power_down_in_flight();
        wake_third_edge();
        wake_errors_ignored();
        streaming();
        random_mix();

        // every read delivered, counter against the checked replays
        idle(8);
        while (pending_id.size() > 0) begin
            fail($sformatf("read %0d of row %0d never delivered", pending_id[0], pending_row[0]));
            void'(pending_id.pop_front());
            void'(pending_row.pop_front());
            void'(pending_word.pop_front());
            void'(pending_cycle.pop_front());
        end
        if (late_reads == 0)
            fail("no directed droop made a read late");
        if (replays < replays_checked || replays > flags_due)
            fail($sformatf("replays output %0d outside %0d checked and %0d flagged",
                           replays, replays_checked, flags_due));
        $display("reads delivered %0d, flags due %0d, stray ERR %0d, stretched phases %0d",
                 delivered, flags_due, errs_stray, stretched_phases);
        $display("failures = %0d", failures);
        $display("replays = %0d", replays_checked);
        $finish;
    end

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        fail($sformatf("time-out after %0d cycles", WATCHDOG_CYCLES));
        $display("failures = %0d", failures);
        $display("replays = %0d", replays_checked);
        $finish;
    end

endmodule

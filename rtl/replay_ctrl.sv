// Replay controller of the rf16x16 register file
//
// The controller takes read and write requests from the core in order through a two-entry queue
// and issues them to the macro, holding each read word until the macro's ERR for it is known, so
// the core only ever gets a word that was captured in time. A write to a row that still has a read
// waiting for its ERR is held, and everything behind it waits. When ERR is raised for an issued
// read, the controller stops issuing, runs the macro clock as CLK OR CLK/2 and replays the flagged
// read and the reads issued after it one at a time in order, each with its own ERR checked.

`timescale 1ns / 1ps

module replay_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        read_valid,
    input  logic [3:0]  read_address,
    input  logic        write_valid,
    input  logic [3:0]  write_address,
    input  logic [15:0] write_data,
    output logic        ready,
    output logic [15:0] read_data,
    output logic        read_data_valid,

    input  logic        power_down_request,
    output logic        power_down,
    output logic [15:0] replays,

    output logic        macro_clk,
    output logic [3:0]  macro_raddr,
    output logic        macro_ren,
    output logic [3:0]  macro_waddr,
    output logic        macro_wen,
    output logic [15:0] macro_wdata,
    output logic        macro_pd,
    input  logic [15:0] macro_rdata,
    input  logic        macro_err
);

    localparam int DEPTH = 2;

    // request queue
    logic        queue_read [DEPTH];
    logic [3:0]  queue_read_address [DEPTH];
    logic        queue_write [DEPTH];
    logic [3:0]  queue_write_address [DEPTH];
    logic [15:0] queue_write_data [DEPTH];
    logic        head, tail;
    logic [1:0]  count;
    logic        head_read_done;

    // reads in flight: stage 2 was registered by the macro at the last macro edge, stage 3 has
    // its word captured and its ERR due at the next one
    logic        stage2_valid, stage3_valid;
    logic [3:0]  stage2_address, stage3_address;
    logic [15:0] stage3_data;

    // replay state
    logic        replay_mode;
    logic        replay_valid [3];
    logic [3:0]  replay_address [3];
    logic        divide;

    logic        waking;

    // clock switch
    // divide only changes just after clk rises, while clk holds the OR output high, so the
    // switch between clk and the stretched clock cannot glitch
    assign macro_clk = clk | divide;

    // every edge is a macro edge at full rate; at half rate only those where divide is low
    logic macro_edge;
    assign macro_edge = !divide;

    // head of the queue
    logic       head_valid, head_read, head_write;
    logic [3:0] head_read_address, head_write_address;
    assign head_valid = count != 2'd0;
    assign head_read = head_valid && queue_read[head] && !head_read_done;
    assign head_write = head_valid && queue_write[head];
    assign head_read_address = queue_read_address[head];
    assign head_write_address = queue_write_address[head];

    // ERR acted on only for an issued read whose ERR is due at this edge
    logic flagged;
    assign flagged = macro_edge && stage3_valid && macro_err;

    logic delivered;
    assign delivered = macro_edge && stage3_valid && !macro_err;

    logic in_flight;
    assign in_flight = macro_ren || stage2_valid || stage3_valid;

    logic replay_done;
    assign replay_done = replay_mode && !in_flight && !replay_valid[0];

    // Stage 3 is left out of the hazard: its ERR is sampled at this edge, and a high ERR stops
    // every issue anyway, so a low one means its read is final.
    logic write_hazard;
    assign write_hazard = (macro_ren && macro_raddr == head_write_address)
                          || (stage2_valid && stage2_address == head_write_address)
                          || (head_read && head_read_address == head_write_address);

    // ERR arrives late in the cycle, so it gates only the enables and the queue, and the address
    // and data registers load without it
    logic issue_open, load_read, load_write;
    assign issue_open = macro_edge && (!replay_mode || replay_done) && !macro_pd && !waking;
    assign load_read = issue_open && head_read;
    assign load_write = issue_open && head_write && !write_hazard;

    logic issue_read, issue_write, pop;
    assign issue_read = load_read && !flagged;
    assign issue_write = load_write && !flagged;
    assign pop = issue_open && !flagged && head_valid && (!head_write || !write_hazard);

    logic replay_issue;
    assign replay_issue = macro_edge && replay_mode && !in_flight && replay_valid[0];

    logic push;
    assign push = ready && (read_valid || write_valid);

    logic [1:0] count_next;
    assign count_next = count + {1'b0, push} - {1'b0, pop};

    // power-down entry registers no write and leaves no read in flight
    logic enter_power_down, leave_power_down;
    assign enter_power_down = power_down_request && !macro_pd && !replay_mode && count == 2'd0
                              && !push && !in_flight && !macro_wen;
    assign leave_power_down = !power_down_request && macro_pd;

    logic replay_mode_next;
    assign replay_mode_next = flagged || (replay_mode && !(macro_edge && replay_done));

    // queue
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < DEPTH; i++) begin
                queue_read[i] <= 1'b0;
                queue_read_address[i] <= 4'd0;
                queue_write[i] <= 1'b0;
                queue_write_address[i] <= 4'd0;
                queue_write_data[i] <= 16'd0;
            end
            head <= 1'b0;
            tail <= 1'b0;
            count <= 2'd0;
            head_read_done <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (push) begin
                queue_read[tail] <= read_valid;
                queue_read_address[tail] <= read_address;
                queue_write[tail] <= write_valid;
                queue_write_address[tail] <= write_address;
                queue_write_data[tail] <= write_data;
                tail <= !tail;
            end
            if (pop) head <= !head;
            count <= count_next;
            head_read_done <= !pop && (head_read_done || issue_read);
            // ready follows power_down_request one edge late, so a request taken at the first edge
            // of a power-down request is finished before PD rises
            ready <= !power_down_request && count_next < 2'(DEPTH);
        end
    end

    // issue registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            macro_ren <= 1'b0;
            macro_raddr <= 4'd0;
            macro_wen <= 1'b0;
            macro_waddr <= 4'd0;
            macro_wdata <= 16'd0;
        end else if (macro_edge) begin
            macro_ren <= replay_issue || issue_read;
            if (replay_issue)
                macro_raddr <= replay_address[0];
            else if (load_read)
                macro_raddr <= head_read_address;
            macro_wen <= issue_write;
            if (load_write) begin
                macro_waddr <= head_write_address;
                macro_wdata <= queue_write_data[head];
            end
        end
    end

    // reads in flight, dropped when a read ahead of them is flagged
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage2_valid <= 1'b0;
            stage2_address <= 4'd0;
            stage3_valid <= 1'b0;
            stage3_address <= 4'd0;
            stage3_data <= 16'd0;
        end else if (macro_edge) begin
            stage2_valid <= macro_ren && !flagged;
            stage2_address <= macro_raddr;
            stage3_valid <= stage2_valid && !flagged;
            stage3_address <= stage2_address;
            if (stage2_valid) stage3_data <= macro_rdata;
        end
    end

    // delivery
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data_valid <= 1'b0;
            read_data <= 16'd0;
        end else begin
            read_data_valid <= delivered;
            if (delivered) read_data <= stage3_data;
        end
    end

    // replay list
    // A flag at full rate loads the flagged read and the reads behind it, in issue order. At half
    // rate only one read is in flight, the head of the list, which is dropped once its ERR is low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 3; i++) begin
                replay_valid[i] <= 1'b0;
                replay_address[i] <= 4'd0;
            end
        end else if (flagged && !replay_mode) begin
            replay_valid[0] <= 1'b1;
            replay_address[0] <= stage3_address;
            replay_valid[1] <= stage2_valid || macro_ren;
            replay_address[1] <= stage2_valid ? stage2_address : macro_raddr;
            replay_valid[2] <= stage2_valid && macro_ren;
            replay_address[2] <= macro_raddr;
        end else if (replay_mode && delivered) begin
            replay_valid[0] <= replay_valid[1];
            replay_address[0] <= replay_address[1];
            replay_valid[1] <= replay_valid[2];
            replay_address[1] <= replay_address[2];
            replay_valid[2] <= 1'b0;
        end
    end

    // replay mode and clock divider
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            replay_mode <= 1'b0;
            divide <= 1'b0;
        end else begin
            replay_mode <= replay_mode_next;
            divide <= replay_mode_next && !divide;
        end
    end

    // replay counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            replays <= 16'd0;
        else if (flagged && replays != 16'hffff)
            replays <= replays + 16'd1;
    end

    // power-down
    // PD falls at an edge, the macro ignores the next two, so the first access may be issued at
    // the second edge after PD fell and is registered at the third
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            macro_pd <= 1'b0;
            waking <= 1'b0;
        end else begin
            if (enter_power_down)
                macro_pd <= 1'b1;
            else if (leave_power_down)
                macro_pd <= 1'b0;
            waking <= leave_power_down;
        end
    end

    assign power_down = macro_pd;

endmodule

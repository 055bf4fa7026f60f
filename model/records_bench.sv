// Long record of the replay controller around the model: flagged reads and delivered reads at one clock period and supply

`timescale 1ns / 1ps

module records_bench;
    real period_ns = 5.0;
    real supply = 1.2;
    real celsius = 27.0;
    real droop = 0.0;
    real droop_mhz = 20.0;
    int  reads = 2000;
    int  seed = 1;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        read_valid = 1'b0;
    logic [3:0]  read_address = 4'd0;
    logic        write_valid = 1'b0;
    logic [3:0]  write_address = 4'd0;
    logic [15:0] write_data = 16'h0000;
    logic        power_down_request = 1'b0;
    wire         ready, read_data_valid, power_down;
    wire  [15:0] read_data, replays;

    wire         macro_clk, macro_ren, macro_wen, macro_pd, macro_err;
    wire  [3:0]  macro_raddr, macro_waddr;
    wire  [15:0] macro_wdata, macro_rdata;

    replay_ctrl controller (.*);

    rf16x16_model macro (
        .CLK(macro_clk), .RADDR(macro_raddr), .REN(macro_ren), .WADDR(macro_waddr),
        .WEN(macro_wen), .WDATA(macro_wdata), .PD(macro_pd), .RDATA(macro_rdata), .ERR(macro_err)
    );

    always #(period_ns / 2.0) clk = ~clk;

    // expected words in acceptance order
    logic [15:0] shadow [16];
    logic [15:0] expected [$];
    int accepted = 0, delivered = 0, wrong = 0, cycles = 0;
    real first_time, last_time;

    always @(posedge clk) if (rst_n) cycles++;

    // supply: a raised-cosine droop of the given depth, as from a package resonance
    logic droop_on = 1'b0;
    always begin
        #0.25;
        if (droop_on)
            macro.vdd = supply - droop * (1.0 - $cos(2.0 * 3.14159265 * droop_mhz * 1.0e-3 * $realtime)) / 2.0;
    end

    always @(posedge clk) begin
        if (read_data_valid) begin
            if (expected.size() == 0 || read_data !== expected[0]) wrong++;
            if (expected.size() > 0) void'(expected.pop_front());
            delivered++;
            last_time = $realtime;
        end
    end

    initial begin
        int limit;

        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("vdd=%f", supply));
        void'($value$plusargs("temperature=%f", celsius));
        void'($value$plusargs("reads=%d", reads));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("droop=%f", droop));
        void'($value$plusargs("droop_mhz=%f", droop_mhz));
        void'($urandom(seed));

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // fill the array at the nominal supply, where no read can be late
        for (int row = 0; row < 16; row++) begin
            shadow[row] = $urandom();
            write_valid = 1'b1;
            write_address = row[3:0];
            write_data = shadow[row];
            do @(posedge clk); while (!ready);
            #(0.1);
        end
        write_valid = 1'b0;
        repeat (8) @(posedge clk);
        macro.temperature = celsius;
        droop_on = 1'b1;
        repeat (2) @(posedge clk);

        // random reads, one request a cycle whenever ready
        first_time = $realtime;
        while (accepted < reads) begin
            @(negedge clk);
            read_valid = 1'b1;
            read_address = $urandom_range(15, 0);
            @(posedge clk);
            if (ready) begin
                expected.push_back(shadow[read_address]);
                accepted++;
            end
        end
        @(negedge clk);
        read_valid = 1'b0;

        limit = 0;
        while (delivered < accepted && limit < 20 * reads + 100) begin
            @(posedge clk);
            limit++;
        end

        $display("period_ns = %.4f", period_ns);
        $display("vdd = %.4f", supply);
        $display("droop = %.4f", droop);
        $display("access_ns = %.4f", macro.access_ns);
        $display("reads = %0d", accepted);
        $display("delivered = %0d", delivered);
        $display("wrong = %0d", wrong);
        $display("replays = %0d", replays);
        $display("reads_per_cycle = %.4f", delivered / ((last_time - first_time) / period_ns));
        $finish;
    end
endmodule

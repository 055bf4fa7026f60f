// Reset test of replay_ctrl: no output may be x or z once reset is released

`timescale 1ns / 1ps

module controller_reset;

    localparam real PERIOD = 5.0;
    localparam real DRIVE = 0.5;
    localparam int RESET_CYCLES = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // Every input but clk and rst_n is x for most of reset. From the last reset cycle on the
    // inputs take fixed-seed random values with no x, as a core and a macro would drive them.
    logic        read_valid, write_valid, power_down_request, macro_err;
    logic [3:0]  read_address, write_address;
    logic [15:0] write_data, macro_rdata;

    wire         ready, read_data_valid, power_down;
    wire  [15:0] read_data, replays;
    wire         macro_clk, macro_ren, macro_wen, macro_pd;
    wire  [3:0]  macro_raddr, macro_waddr;
    wire  [15:0] macro_wdata;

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

    integer seed = 32'd7031;

    task automatic unknown_inputs;
        {read_valid, write_valid, power_down_request, macro_err} = 4'bxxxx;
        {read_address, write_address} = 8'hxx;
        {write_data, macro_rdata} = 32'hxxxxxxxx;
    endtask

    task automatic random_inputs;
        read_valid = $random(seed);
        write_valid = $random(seed);
        read_address = $random(seed);
        write_address = $random(seed);
        write_data = $random(seed);
        macro_rdata = $random(seed);
        macro_err = ($unsigned($random(seed)) % 4) == 0;
        power_down_request = 1'b0;
    endtask

    // outputs found unknown, each counted once
    string names [12] = '{"ready", "read_data", "read_data_valid", "power_down", "replays",
                          "macro_clk", "macro_raddr", "macro_ren", "macro_waddr", "macro_wen",
                          "macro_wdata", "macro_pd"};
    bit    unknown [12];
    int    unknown_outputs = 0;

    task automatic sample(input string when);
        bit now [12];
        now[0] = $isunknown(ready);
        now[1] = $isunknown(read_data);
        now[2] = $isunknown(read_data_valid);
        now[3] = $isunknown(power_down);
        now[4] = $isunknown(replays);
        now[5] = $isunknown(macro_clk);
        now[6] = $isunknown(macro_raddr);
        now[7] = $isunknown(macro_ren);
        now[8] = $isunknown(macro_waddr);
        now[9] = $isunknown(macro_wen);
        now[10] = $isunknown(macro_wdata);
        now[11] = $isunknown(macro_pd);
        for (int i = 0; i < 12; i++)
            if (now[i] && !unknown[i]) begin
                unknown[i] = 1'b1;
                unknown_outputs++;
                $display("unknown %s at %0.1f ns, %s", names[i], $realtime, when);
            end
    endtask

    initial begin
        unknown_inputs();
        repeat (RESET_CYCLES - 1) @(posedge clk);
        #(DRIVE);
        random_inputs();
        @(posedge clk);
        #(DRIVE);
        rst_n = 1'b1;
        sample("at release");
        @(negedge clk);
        #(DRIVE);
        sample("falling edge after release");

        // a few edges after release, both clock phases, with the inputs moving
        for (int n = 1; n <= 16; n++) begin
            @(posedge clk);
            #(DRIVE);
            random_inputs();
            if (n <= 4 || n == 8 || n == 16) begin
                sample($sformatf("rising edge %0d after release", n));
                @(negedge clk);
                #(DRIVE);
                sample($sformatf("falling edge %0d after release", n));
            end
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

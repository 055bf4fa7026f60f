// Access time of the model: clock pin rising to the set-dominant latch, on a read of a stored 1

`timescale 1ns / 1ps

module access_bench;
    logic        CLK = 1'b0;
    logic [3:0]  RADDR = 4'd0;
    logic        REN = 1'b0;
    logic [3:0]  WADDR = 4'd0;
    logic        WEN = 1'b0;
    logic [15:0] WDATA = 16'h0000;
    logic        PD = 1'b0;
    wire  [15:0] RDATA;
    wire         ERR;

    rf16x16_model model (.*);

    always #2.5 CLK = ~CLK;

    real rise_time;
    real access;
    always @(posedge CLK) rise_time = $realtime;
    always @(posedge model.sdl) access = $realtime - rise_time;

    // operating point: the one the parameters were measured at, unless given
    real supply, celsius;

    initial begin
        access = -1.0;
        if ($value$plusargs("vdd=%f", supply)) model.vdd = supply;
        if ($value$plusargs("temperature=%f", celsius)) model.temperature = celsius;
        @(negedge CLK);
        WEN = 1'b1;
        WDATA = 16'hffff;
        @(negedge CLK);
        WEN = 1'b0;
        REN = 1'b1;
        @(negedge CLK);
        REN = 1'b0;
        @(negedge CLK);
        if (access < 0.0 || RDATA !== 16'hffff || ERR !== 1'b0) begin
            $display("model read failed: RDATA %h ERR %b", RDATA, ERR);
            $fatal(1);
        end
        $display("access_model_ns = %.4f", access);
        $finish;
    end
endmodule

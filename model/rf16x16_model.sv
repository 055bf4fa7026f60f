// Real-number model of the rf16x16 register file macro
//
// The model has the macro's pins and its cycle behaviour. A read registered at a rising
// edge settles on the set-dominant latch after access_ns, which is the sum of the read
// path's stages (precharge pulse, wordline, bitline discharge, merge and latch), each
// scaled with supply and temperature by an alpha-power law. The main flip-flop captures
// what has settled by its capture point, and the shadow latch keeps looking until the
// window closes at the next rising edge, so a late read raises ERR two rising edges after
// it was registered and a later one is lost unflagged, as on the transistors.

`timescale 1ns / 1ps

module rf16x16_model (
    input  logic        CLK,
    input  logic [3:0]  RADDR,
    input  logic        REN,
    input  logic [3:0]  WADDR,
    input  logic        WEN,
    input  logic [15:0] WDATA,
    input  logic        PD,
    output logic [15:0] RDATA,
    output logic        ERR
);

    // measured parameters, written by the model bench
    `include "rf16x16_params.svh"

    // operating point, set by a testbench
    real vdd = reference_vdd;
    real temperature = reference_temperature;

    // stage delays at the operating point
    real pulse_ns, wordline_ns, bitline_ns, merge_ns, access_ns;
    real capture_ns, window_ns, output_ns, error_ns;

    // drive current against its value where the parameters were measured
    function automatic real drive(input real volts, input real celsius);
        real overdrive;
        overdrive = volts - threshold_v - threshold_tc_v_per_k * (celsius - reference_temperature);
        if (overdrive < 0.02) overdrive = 0.02;
        return ((celsius + 273.15) / (reference_temperature + 273.15)) ** (-mobility_exponent)
               * (overdrive / (reference_vdd - threshold_v)) ** alpha;
    endfunction

    // a gate's delay goes as C V / I
    function automatic real gate_scale(input real volts, input real celsius);
        return (volts / reference_vdd) / drive(volts, celsius);
    endfunction

    task automatic update_timing;
        real s;
        s = gate_scale(vdd, temperature);
        pulse_ns = pulse_reference_ns * s;
        wordline_ns = wordline_reference_ns * s;
        merge_ns = merge_reference_ns * s;
        // bitline charge down to the merge gate's trip point, half the supply, over the read current
        bitline_ns = bitline_ff * 1.0e-15 * (vdd / 2.0)
                     / (read_current_ua * 1.0e-6 * drive(vdd, temperature)) * 1.0e9;
        access_ns = pulse_ns + wordline_ns + bitline_ns + merge_ns;
        capture_ns = capture_reference_ns * s;
        window_ns = window_reference_ns * s;
        output_ns = output_reference_ns * s;
        error_ns = error_reference_ns * s;
    endtask

    initial update_timing();
    always @(vdd, temperature) update_timing();

    // array
    logic [15:0] array [16];

    // wake hold: the pins are ignored at the first two rising edges after PD falls
    int unsigned wake_edges = 2;

    // read in flight: word, settle time, capture time
    logic        read_now = 1'b0;
    logic [15:0] read_word;
    real         settle_time, capture_time;

    // previous read, judged when the window closes
    logic        judged = 1'b0;
    logic        judged_word_has_one;
    real         judged_settle, judged_capture;
    logic        flag = 1'b0;

    // set-dominant latch output of the slowest bit, for access measurements
    logic sdl = 1'b0;

    always @(posedge CLK) begin
        update_timing();

        // window of the read registered one edge ago
        flag = judged && judged_word_has_one
               && judged_settle > judged_capture
               && judged_settle <= $realtime + window_ns;
        judged = 1'b0;

        if (PD) begin
            wake_edges = 0;
            read_now = 1'b0;
        end else if (wake_edges < 2) begin
            wake_edges++;
            read_now = 1'b0;
        end else begin
            read_now = REN;
            if (REN) begin
                read_word = array[RADDR];
                // same row written in the same cycle: the bits that change are undefined
                if (WEN && WADDR == RADDR)
                    read_word = read_word ^ ((read_word ^ WDATA) & 16'hxxxx);
                settle_time = $realtime + access_ns;
                sdl = 1'b0;
                if (read_word != 16'h0000) sdl <= #(access_ns) 1'b1;
            end
            if (WEN) array[WADDR] <= WDATA;
        end
    end

    always @(negedge CLK) begin
        logic [15:0] captured;

        capture_time = $realtime + capture_ns;
        captured = 16'h0000;
        if (read_now && !PD)
            captured = (settle_time <= capture_time) ? read_word : 16'h0000;
        if (read_now && !PD) begin
            judged = 1'b1;
            judged_word_has_one = (read_word != 16'h0000);
            judged_settle = settle_time;
            judged_capture = capture_time;
        end
        read_now = 1'b0;

        RDATA <= #(output_ns) (PD ? 16'h0000 : captured);
        ERR <= #(error_ns) (PD ? 1'b0 : flag);
        flag = 1'b0;
    end

    // isolation in power-down
    always @(posedge PD) begin
        RDATA <= 16'h0000;
        ERR <= 1'b0;
        flag = 1'b0;
        judged = 1'b0;
    end

    initial begin
        RDATA = 16'h0000;
        ERR = 1'b0;
    end

endmodule

`timescale 1ns/1ps

// Bit source and timing control for ngspice co-simulation (build with -DBURST=N to stop the clock after N bits)
module tx_source (
    input  logic clk,
    input  logic rst_n,
    output logic fire,
    output logic pol,
    output logic bias_en,
    output logic hold,
    output logic busy,
    output logic start
);

    localparam logic [31:0] PATTERN = 32'hB5C3_1E6A;

    // The benches start OUT at mid-rail, so the start is cut to four cycles. The
    // delivered 41 us of 100 MHz clock would make the link run about 25 times longer.
    localparam int unsigned START_CYCLES = 4;

`ifdef BURST
    localparam int unsigned BITS = `BURST;
    localparam bit STOP_CLOCK = 1'b1;
`else
    localparam int unsigned BITS = 32;
    localparam bit STOP_CLOCK = 1'b0;
`endif

    logic [5:0] sent;
    logic       bit_valid;
    logic       bit_data;
    logic       bit_ready;
    logic       clock_enable;
    logic       clock_enable_latched;
    logic       gated_clk;

    // clock gate
    // The enable drops once the last bit is sent and busy is low, so the last edge
    // the controller sees is the one that puts its idle values out. The latch is
    // unknown until clk is first low, so rst_n must be held low across that phase.
    assign clock_enable = !STOP_CLOCK || !(sent == BITS && !busy);

    always_latch begin
        if (!clk)
            clock_enable_latched <= clock_enable;
    end

    assign gated_clk = clk && clock_enable_latched;

    // pattern, MSB first
    assign bit_valid = sent < BITS;
    assign bit_data  = PATTERN[31 - sent[4:0]];

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            sent <= 6'd0;
        else if (bit_valid && bit_ready)
            sent <= sent + 6'd1;
    end

    ustpulse_ctrl #(.START_CYCLES(START_CYCLES)) control (
        .clk       (gated_clk),
        .rst_n     (rst_n),
        .bit_valid (bit_valid),
        .bit_data  (bit_data),
        .bit_ready (bit_ready),
        .busy      (busy),
        .fire      (fire),
        .pol       (pol),
        .bias_en   (bias_en),
        .hold      (hold),
        .start     (start)
    );

endmodule

`timescale 1ns/1ps

// Timing control for the pulse former. From the first clock edge after reset, start
// stays high for START_CYCLES cycles, with busy high and no bit taken, while the
// macro's start path takes OUT to mid-rail. Each accepted bit then starts a symbol of five cycles: fire
// and bias_en rise with pol set to the bit, fire falls after one cycle, bias_en falls
// and hold returns after two, and the last cycle offers bit_ready again so that the
// next bit follows without a gap. Every output is a flip-flop loaded from the next
// state, and busy stays high until the idle values are out, so the clock may be
// stopped whenever busy is low.
module ustpulse_ctrl #(
    parameter int unsigned START_CYCLES = 4096
) (
    input  logic clk,
    input  logic rst_n,
    input  logic bit_valid,
    input  logic bit_data,
    output logic bit_ready,
    output logic busy,
    output logic fire,
    output logic pol,
    output logic bias_en,
    output logic hold,
    output logic start
);

    localparam int unsigned LAST_CYCLE = 4;
    localparam logic [2:0] START_PARKED = 3'd7;
    localparam bit START_AT_RESET = START_CYCLES > 0;
    localparam int unsigned START_WIDTH = START_CYCLES > 1 ? $clog2(START_CYCLES) : 1;
    localparam logic [START_WIDTH-1:0] START_LAST = START_AT_RESET ? START_WIDTH'(START_CYCLES - 1) : '0;

    logic [2:0] cycle;
    logic [START_WIDTH-1:0] start_count;
    logic       start_done;
    logic       start_last;
    logic       accept;
    logic       start_next;
    logic [2:0] cycle_next;
    logic       busy_next;

    assign accept = bit_valid && bit_ready;

    // start count
    // start stays low while reset is held, so that a macro kept in reset draws no
    // current through its start path, and rises at the first clock edge after it.
    assign start_last = start && start_count == START_LAST;
    assign start_next = !start_done && !start_last;

    // symbol sequencer
    // While start is high the cycle counter is parked above the last cycle, so
    // that busy is high and fire, bias_en and hold keep their idle values.
    always_comb begin
        cycle_next = 3'd0;
        busy_next  = 1'b0;
        if (start_next) begin
            cycle_next = START_PARKED;
            busy_next  = 1'b1;
        end else if (accept) begin
            busy_next = 1'b1;
        end else if (busy && cycle < LAST_CYCLE) begin
            cycle_next = cycle + 3'd1;
            busy_next  = 1'b1;
        end
    end

    // registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start       <= 1'b0;
            start_done  <= !START_AT_RESET;
            start_count <= '0;
            cycle       <= START_AT_RESET ? START_PARKED : 3'd0;
            bit_ready   <= !START_AT_RESET;
            busy        <= START_AT_RESET;
            fire        <= 1'b0;
            pol         <= 1'b0;
            bias_en     <= 1'b0;
            hold        <= 1'b1;
        end else begin
            start       <= start_next;
            start_done  <= start_done || start_last;
            start_count <= start_count + START_WIDTH'(start);
            cycle     <= cycle_next;
            bit_ready <= !busy_next || cycle_next == LAST_CYCLE;
            busy      <= busy_next;
            fire      <= busy_next && cycle_next == 3'd0;
            bias_en   <= busy_next && cycle_next <= 3'd1;
            hold      <= !(busy_next && cycle_next <= 3'd1);
            if (accept)
                pol <= bit_data;
        end
    end

endmodule

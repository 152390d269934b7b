`timescale 1ns/1ps

// Timing control for the pulse former. An accepted bit starts a symbol of five
// clock cycles: fire and bias_en rise with pol set to the bit, fire falls after one
// cycle, bias_en falls and hold returns after two, and the last cycle offers
// bit_ready again so that the next bit follows without a gap. Every output is a
// flip-flop loaded from the next state, and busy stays high until the idle values
// are out, which is what makes it safe to stop the clock when busy is low.
module ustpulse_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic bit_valid,
    input  logic bit_data,
    output logic bit_ready,
    output logic busy,
    output logic fire,
    output logic pol,
    output logic bias_en,
    output logic hold
);

    localparam int unsigned LAST_CYCLE = 4;

    logic [2:0] cycle;
    logic       accept;
    logic [2:0] cycle_next;
    logic       busy_next;

    assign accept = bit_valid && bit_ready;

    // symbol sequencer
    always_comb begin
        cycle_next = 3'd0;
        busy_next  = 1'b0;
        if (accept) begin
            busy_next = 1'b1;
        end else if (busy && cycle < LAST_CYCLE) begin
            cycle_next = cycle + 3'd1;
            busy_next  = 1'b1;
        end
    end

    // registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= 3'd0;
            bit_ready <= 1'b1;
            busy      <= 1'b0;
            fire      <= 1'b0;
            pol       <= 1'b0;
            bias_en   <= 1'b0;
            hold      <= 1'b1;
        end else begin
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

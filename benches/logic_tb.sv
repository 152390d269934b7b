`timescale 1ns/1ps

// Self-checking bench of ustpulse_ctrl driving the real-number model, with the reset test
module logic_tb;

    localparam real PERIOD = 10.0;
    localparam real SYMBOL = 50.0;
    localparam real FIRE_EDGE = 10.0;
    localparam real CLAMP_EDGE = 20.0;
    localparam real THRESHOLD = 0.0375;
    localparam int SEED = 20240611;
    localparam int MESSAGES = 20;
    localparam int START_CYCLES = 4096;

    logic clk_free = 1'b0;
    logic clk;
    logic rst_n;
    logic bit_valid = 1'b0;
    logic bit_data = 1'b0;
    logic bit_ready, busy, fire, pol, bias_en, hold, start;
    logic stop_request = 1'b0;
    logic clock_enable, clock_enable_latched;
    real  ant, out;

    int failures = 0;
    int unknown_outputs = 0;
    int bits_offered = 0;
    int bits_accepted = 0;
    int pulses = 0;
    int suppressed_edges = 0;
    int resets_in_symbol = 0;
    integer seed = SEED;

    always #(PERIOD / 2) clk_free = !clk_free;

    // clock gate
    // The bench stops the clock on request, but only once busy is low, as a
    // system that stops the clock between symbols must.
    assign clock_enable = !(stop_request && !busy);

    always_latch begin
        if (!clk_free)
            clock_enable_latched <= clock_enable;
    end

    assign clk = clk_free && clock_enable_latched;

    ustpulse_ctrl control (
        .clk       (clk),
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

    ustpulse_model model (
        .fire    (fire),
        .pol     (pol),
        .bias_en (bias_en),
        .hold    (hold),
        .code0   (1'b1),
        .code1   (1'b0),
        .ant     (ant),
        .out     (out)
    );

    task automatic fail(input string what);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // reset test
    // Every output must be 0 or 1 from the first reset on, sampled in the middle
    // of each clock phase and just after each reset is asserted.
    function automatic int unknown_count();
        logic [6:0] outputs;
        int count;
        outputs = {bit_ready, busy, fire, pol, bias_en, hold, start};
        count = 0;
        for (int i = 0; i < 7; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        if (ant != ant || out != out)
            count++;
        return count;
    endfunction

    task automatic check_known(input string when);
        int count;
        count = unknown_count();
        if (count > 0) begin
            unknown_outputs += count;
            if (unknown_outputs <= MESSAGES)
                $display("UNKNOWN at %0.3f ns (%s): bit_ready %b busy %b fire %b pol %b bias_en %b hold %b start %b",
                         $realtime, when, bit_ready, busy, fire, pol, bias_en, hold, start);
        end
    endtask

    // fire and bias_en low and hold high, with start, busy and bit_ready as the state has them
    task automatic check_quiet(input string when, input string state, input logic want_start, input logic want_busy,
                               input logic want_ready);
        check_known(when);
        if (start !== want_start || busy !== want_busy || fire !== 1'b0 || bias_en !== 1'b0 || hold !== 1'b1 ||
            bit_ready !== want_ready)
            fail($sformatf("%s: outputs not %s (start %b busy %b fire %b bias_en %b hold %b bit_ready %b)",
                           when, state, start, busy, fire, bias_en, hold, bit_ready));
    endtask

    task automatic check_idle(input string when);
        check_quiet(when, "idle", 1'b0, 1'b0, 1'b1);
    endtask

    task automatic check_waiting(input string when);
        check_quiet(when, "waiting for the start", 1'b0, 1'b1, 1'b0);
    endtask

    task automatic check_start(input string when);
        check_quiet(when, "in the start", 1'b1, 1'b1, 1'b0);
    endtask

    always @(negedge clk_free)
        if (rst_n !== 1'bx)
            check_known("clock low");

    always @(posedge clk_free)
        if (rst_n !== 1'bx)
            #(PERIOD / 4) check_known("clock high");

    // reference sequence
    // ref_start is the number of start cycles left, one more while reset is held and
    // start has not risen yet, and ref_cycle the cycle of the running symbol, or -1
    // when idle.
    int   ref_start = 0;
    int   ref_cycle = -1;
    logic ref_pol = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_start = START_CYCLES > 0 ? START_CYCLES + 1 : 0;
            ref_cycle = -1;
            ref_pol = 1'b0;
        end else if (ref_start > 0) begin
            ref_start--;
        end else if (bit_valid && (ref_cycle == -1 || ref_cycle == 4)) begin
            ref_cycle = 0;
            ref_pol = bit_data;
        end else if (ref_cycle >= 0 && ref_cycle < 4) begin
            ref_cycle++;
        end else begin
            ref_cycle = -1;
        end
    end

    always @(negedge clk_free) begin
        logic expect_start, expect_fire, expect_bias, expect_busy, expect_ready;
        if (rst_n !== 1'bx) begin
            expect_start = ref_start > 0 && ref_start <= START_CYCLES;
            expect_fire  = ref_cycle == 0;
            expect_bias  = ref_cycle == 0 || ref_cycle == 1;
            expect_busy  = ref_start > 0 || ref_cycle >= 0;
            expect_ready = ref_start == 0 && (ref_cycle == -1 || ref_cycle == 4);
            if (start !== expect_start || fire !== expect_fire || bias_en !== expect_bias ||
                hold !== !expect_bias || busy !== expect_busy || bit_ready !== expect_ready || pol !== ref_pol)
                fail($sformatf("start %0d, cycle %0d: start %b fire %b bias_en %b hold %b busy %b bit_ready %b pol %b, expected %b %b %b %b %b %b %b",
                               ref_start, ref_cycle, start, fire, bias_en, hold, busy, bit_ready, pol,
                               expect_start, expect_fire, expect_bias, !expect_bias, expect_busy, expect_ready,
                               ref_pol));
        end
    end

    // start length
    // Edges are counted with start as it was before each edge, so a start that ends
    // on time has seen exactly START_CYCLES of them since the reset was released.
    int start_edges = 0;
    int starts = 0;
    int last_start_cycles = 0;

    always @(negedge rst_n)
        start_edges = 0;

    always @(posedge clk)
        if (rst_n === 1'b1 && start === 1'b1)
            start_edges++;

    // A reset ends a start early and takes start low at once; only a start that ends
    // on its own count is judged.
    always @(negedge start) begin
        if (rst_n === 1'b1) begin
            starts++;
            last_start_cycles = start_edges;
            if (start_edges != START_CYCLES)
                fail($sformatf("start high for %0d cycles after the reset", start_edges));
        end
    end

    // idle values whenever busy is low
    always @(busy or bias_en or hold) begin
        #0.001;
        if (busy === 1'b0 && (bias_en !== 1'b0 || hold !== 1'b1))
            fail($sformatf("busy low with bias_en %b and hold %b", bias_en, hold));
    end

    // clock stopped only while busy is low
    logic [6:0] stopped_outputs;
    logic       stopped = 1'b0;

    always @(posedge clk_free) begin
        if (clock_enable_latched === 1'b0) begin
            suppressed_edges++;
            if (!stopped) begin
                stopped = 1'b1;
                stopped_outputs = {bit_ready, busy, fire, pol, bias_en, hold, start};
            end
            if (busy !== 1'b0)
                fail("clock stopped while busy is high");
            if ({bit_ready, busy, fire, pol, bias_en, hold, start} !== stopped_outputs)
                fail("outputs moved while the clock was stopped");
        end else begin
            stopped = 1'b0;
        end
    end

    // accepted bits and the pulse each must give
    // A bit whose symbol is cut by a reset before its fire edge may give its pulse
    // or not, so it is marked optional. Resets are never drawn near the fire edge.
    logic    expected_pol[$];
    realtime expected_time[$];
    bit      expected_required[$];
    realtime last_accept = -1.0;
    bit      valid_held = 1'b0;

    always @(posedge clk) begin
        if (rst_n === 1'b1 && bit_valid === 1'b1 && bit_ready === 1'b1) begin
            if (valid_held && $realtime - last_accept != SYMBOL)
                fail($sformatf("back-to-back bits %0.3f ns apart", $realtime - last_accept));
            bits_accepted++;
            expected_pol.push_back(bit_data);
            expected_time.push_back($realtime);
            expected_required.push_back(1'b1);
            last_accept = $realtime;
            valid_held = 1'b1;
        end else if (bit_valid !== 1'b1) begin
            valid_held = 1'b0;
        end
    end

    always @(negedge rst_n) begin
        valid_held = 1'b0;
        foreach (expected_time[i])
            if (expected_time[i] > $realtime - FIRE_EDGE - 2.0)
                expected_required[i] = 1'b0;
    end

    task automatic drop_expired();
        while (expected_time.size() > 0 && expected_time[0] + CLAMP_EDGE < $realtime) begin
            if (expected_required[0])
                fail($sformatf("no pulse for the bit accepted at %0.3f ns", expected_time[0]));
            void'(expected_pol.pop_front());
            void'(expected_time.pop_front());
            void'(expected_required.pop_front());
        end
    endtask

    always @(negedge clk_free)
        drop_expired();

    int level = 0;

    always @(ant) begin
        int next_level;
        next_level = ant > THRESHOLD ? 1 : ant < -THRESHOLD ? -1 : 0;
        if (next_level != 0 && next_level != level) begin
            pulses++;
            drop_expired();
            if (expected_time.size() == 0)
                fail($sformatf("pulse of sign %0d with no accepted bit", next_level));
            else if ($realtime < expected_time[0] + FIRE_EDGE)
                fail($sformatf("pulse %0.3f ns after its bit was accepted, before fire fell",
                               $realtime - expected_time[0]));
            else begin
                if ((next_level > 0) != expected_pol[0])
                    fail($sformatf("pulse of sign %0d for bit %b", next_level, expected_pol[0]));
                void'(expected_pol.pop_front());
                void'(expected_time.pop_front());
                void'(expected_required.pop_front());
            end
        end
        level = next_level;
    end

    // stimulus
    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic send_bit(input logic value, input bit keep_valid);
        bit_valid = 1'b1;
        bit_data = value;
        bits_offered++;
        do @(posedge clk); while (!(rst_n === 1'b1 && bit_ready === 1'b1));
        @(negedge clk_free);
        if (!keep_valid)
            bit_valid = 1'b0;
    endtask

    task automatic idle_cycles(input int cycles);
        repeat (cycles) @(negedge clk_free);
    endtask

    task automatic wait_start(input string when);
        do @(negedge clk_free); while (start !== 1'b0);
        check_idle(when);
    endtask

    task automatic stop_clock(input int cycles);
        stop_request = 1'b1;
        do @(negedge clk_free); while (clock_enable_latched !== 1'b0);
        idle_cycles(cycles);
        stop_request = 1'b0;
        @(negedge clk_free);
    endtask

    task automatic reset_in_symbol(input real offset, input real length);
        bit_valid = 1'b1;
        bit_data = draw(2);
        bits_offered++;
        do @(posedge clk); while (!(rst_n === 1'b1 && bit_ready === 1'b1));
        #1 bit_valid = 1'b0;
        #(offset - 1.0) rst_n = 1'b0;
        resets_in_symbol++;
        #0.001 check_waiting("reset in a symbol");
        #(length) @(negedge clk_free);
        rst_n = 1'b1;
    endtask

    initial begin
        real offset;

        // reset from time zero, before the first clock edge
        rst_n = 1'b0;
        #1 check_waiting("reset at time zero, no clock edge yet");
        repeat (2) @(negedge clk_free);
        check_waiting("reset held over two clock edges");
        rst_n = 1'b1;
        idle_cycles(3);
        check_start("after the reset is released");

        // reset again part-way through the start, which must begin its count anew
        idle_cycles(START_CYCLES / 3);
        rst_n = 1'b0;
        #0.001 check_waiting("reset in the start");
        @(negedge clk_free) rst_n = 1'b1;
        wait_start("after the start");

        // random bits with random gaps
        repeat (150) begin
            if (draw(2))
                idle_cycles(1 + draw(12));
            send_bit(draw(2), 1'b0);
        end
        idle_cycles(8);

        // back-to-back bits
        repeat (64)
            send_bit(draw(2), 1'b1);
        bit_valid = 1'b0;
        idle_cycles(8);

        // clock stopped between bursts, requested inside or after a symbol
        repeat (16) begin
            repeat (1 + draw(4))
                send_bit(draw(2), draw(2));
            bit_valid = 1'b0;
            if (draw(2))
                idle_cycles(draw(8));
            stop_clock(2 + draw(30));
            check_idle("clock restarted");
        end

        // reset inside a symbol, before or after the fire edge
        // The offsets from the accepting edge keep a quarter of a nanosecond off
        // every clock edge, so that reset and clock never arrive together.
        repeat (16) begin
            offset = draw(2) ? 1.25 + 0.5 * draw(16) : 14.25 + 0.5 * draw(70);
            reset_in_symbol(offset, 1.0 + draw(15));
            idle_cycles(draw(3));
            repeat (1 + draw(3))
                send_bit(draw(2), draw(2));
            bit_valid = 1'b0;
            idle_cycles(1 + draw(4));
        end

        // reset while idle, a clock stop requested during the start, then a final burst
        // The gate must keep the clock running until the start ends on its own count.
        @(negedge clk_free) rst_n = 1'b0;
        #0.001 check_waiting("reset while idle");
        @(negedge clk_free) rst_n = 1'b1;
        stop_clock(2 + draw(30));
        check_idle("clock restarted after the start");
        repeat (32)
            send_bit(draw(2), 1'b1);
        bit_valid = 1'b0;

        idle_cycles(10);
        drop_expired();
        if (expected_time.size() > 0)
            fail($sformatf("%0d bits left without a pulse", expected_time.size()));
        if (bits_accepted != bits_offered)
            fail($sformatf("%0d bits offered, %0d accepted", bits_offered, bits_accepted));
        if (pulses < bits_accepted - resets_in_symbol)
            fail($sformatf("%0d pulses for %0d bits", pulses, bits_accepted));
        if (suppressed_edges == 0)
            fail("the clock was never stopped");
        if (starts != resets_in_symbol + 2)
            fail($sformatf("%0d starts ended, %0d expected", starts, resets_in_symbol + 2));

        $display("bits_accepted = %0d", bits_accepted);
        $display("pulses = %0d", pulses);
        $display("resets_in_symbol = %0d", resets_in_symbol);
        $display("stopped_edges = %0d", suppressed_edges);
        $display("starts = %0d", starts);
        $display("start_cycles = %0d", last_start_cycles);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // watchdog
    initial begin
        #2ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

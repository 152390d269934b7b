`timescale 1ns/1ps

// Drives ustpulse_model with the bits of +bits (one 0 or 1 a line) as ustpulse_ctrl times its symbols, and
// writes ANT and OUT at every change to +record.
module model_tb;
    localparam real FIRST_NS = 20.0;
    localparam real SYMBOL_NS = 50.0;
    localparam integer MAX_SYMBOLS = 4096;

    logic fire = 1'b0;
    logic pol = 1'b0;
    logic bias_en = 1'b0;
    logic hold = 1'b1;
    real ant, out;

    logic bits [0:MAX_SYMBOLS-1];
    string bits_path, record_path;
    integer symbols, record, index;

    ustpulse_model model (
        .fire(fire), .pol(pol), .bias_en(bias_en), .hold(hold), .code0(1'b1), .code1(1'b0),
        .ant(ant), .out(out)
    );

    always @(ant or out)
        if (record) $fdisplay(record, "%.3f %.6e %.6e", $realtime, ant, out);

    initial begin
        record = 0;
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("symbols=%d", symbols)
            || !$value$plusargs("record=%s", record_path)) begin
            $display("Error: model_tb needs +bits, +symbols and +record");
            $fatal(1);
        end
        if (symbols < 1 || symbols > MAX_SYMBOLS) begin
            $display("Error: %0d symbols, 1 to %0d allowed", symbols, MAX_SYMBOLS);
            $fatal(1);
        end
        for (index = 0; index < MAX_SYMBOLS; index++) bits[index] = 1'bx;
        $readmemb(bits_path, bits, 0, symbols - 1);
        for (index = 0; index < symbols; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) begin
                $display("Error: bit %0d of %s is not 0 or 1", index, bits_path);
                $fatal(1);
            end
        record = $fopen(record_path, "w");
        if (record == 0) begin
            $display("Error: cannot write %s", record_path);
            $fatal(1);
        end
        $fdisplay(record, "time_ns ant out");
        $fdisplay(record, "%.3f %.6e %.6e", $realtime, ant, out);

        // symbol timing of ustpulse_ctrl
        #(FIRST_NS);
        for (index = 0; index < symbols; index++) begin
            pol = bits[index];
            fire = 1'b1;
            bias_en = 1'b1;
            hold = 1'b0;
            #10 fire = 1'b0;
            #10 begin
                bias_en = 1'b0;
                hold = 1'b1;
            end
            #(SYMBOL_NS - 20.0);
        end
        $fdisplay(record, "%.3f %.6e %.6e", $realtime, ant, out);
        $fclose(record);
        $finish;
    end
endmodule

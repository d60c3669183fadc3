// Random stage decisions, presented as the comparators hold them, against the corrected code five periods on.
`timescale 1ns / 1ps

module kremono_correct_tb;
    logic clk = 0, rst_n = 0;
    logic [14:0] bits = '0;
    logic [7:0] code;
    logic valid;
    int failures = 0, checked = 0;

    kremono_correct dut (.clk, .rst_n, .bits, .code, .valid);

    // decisions of each sample: hl[n][stage] = {H, L} with H implying L, b8[n]
    localparam int SAMPLES = 200;
    logic [1:0] hl [0:SAMPLES + 8][1:7];
    logic b8 [0:SAMPLES + 8];
    int expected [0:SAMPLES + 8];

    initial begin
        for (int n = 0; n <= SAMPLES + 8; n++) begin
            int sum, digit;
            sum = 0;
            for (int stage = 1; stage <= 7; stage++) begin
                digit = $urandom_range(0, 2);
                hl[n][stage] = digit == 2 ? 2'b11 : digit == 1 ? 2'b01 : 2'b00;
                sum += digit << (7 - stage);
            end
            b8[n] = $urandom_range(0, 1);
            expected[n] = sum + b8[n];
        end
    end

    always #25 clk = ~clk;

    // Period q starts at rising edge q; sample q is taken as clk falls in it (the end of PH1). Stage i holds
    // its decision on sample n while clk is low in period n + (i - 1) / 2 (odd stages) or while clk is high in
    // period n + i / 2 (even stages); B8 while clk is high in period n + 4. period counts the rising edges.
    // A comparator resets, both outputs low, 0.5 ns after its half period ends, as the phases lag the clock.
    int period = 0;
    always @(negedge clk) begin
        int n;
        #0.5;
        for (int stage = 2; stage <= 6; stage += 2)
            bits[16 - 2 * stage -: 2] = 2'b00;
        bits[0] = 1'b0;
        for (int stage = 1; stage <= 7; stage += 2) begin
            n = period - 1 - (stage - 1) / 2;
            bits[16 - 2 * stage -: 2] = n >= 0 ? hl[n][stage] : 2'b00;
        end
    end
    always @(posedge clk) begin
        int n;
        period <= period + 1;
        #0.5;
        for (int stage = 1; stage <= 7; stage += 2)
            bits[16 - 2 * stage -: 2] = 2'b00;
        for (int stage = 2; stage <= 6; stage += 2) begin
            n = period - 1 - stage / 2;
            bits[16 - 2 * stage -: 2] = n >= 0 ? hl[n][stage] : 2'b00;
        end
        bits[0] = period - 5 >= 0 ? b8[period - 5] : 1'b0;
    end

    // the code of sample n leaves the logic at rising edge n + 5, when period becomes n + 6
    always @(posedge clk) begin
        #1;
        if (valid && period >= 6 && period - 6 <= SAMPLES) begin
            checked++;
            if (code !== expected[period - 6][7:0]) begin
                failures++;
                if (failures < 5) $display("sample %0d: code %0d, expected %0d", period - 6, code, expected[period - 6]);
            end
        end
    end

    initial begin
        #60 rst_n = 1;
        #(50 * (SAMPLES + 12));
        $display("%0d passed, %0d failed", checked - failures, failures);
        $finish;
    end
endmodule

// Delay alignment and redundant-sign correction for the seven 1.5-bit stages and the extra comparator.
// Odd-stage decisions are held while CLK is low, so they are captured on the rising edge; even-stage
// decisions and B8 are held while CLK is high and are captured on the falling edge. Each decision is then
// delayed until the last bit of its sample (B8) has arrived, and the code is the sum of the stage
// digits D(i) = B(i)H + B(i)L weighted by 2^(7-i), plus B8. The code of a sample is valid 5 periods later.

`timescale 1ns / 1ps

module kremono_correct (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] bits,   // {B1H, B1L, B2H, B2L, ..., B7H, B7L, B8}
    output logic [7:0]  code,
    output logic        valid
);

    // stage digits, 0 to 2
    logic [1:0] digit [1:7];
    always_comb begin
        for (int stage = 1; stage <= 7; stage++)
            digit[stage] = {1'b0, bits[16 - 2 * stage]} + {1'b0, bits[15 - 2 * stage]};
    end

    // even stages and B8, captured at the falling edge
    logic [1:0] even_digit [1:3];
    logic       last_bit;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 1; index <= 3; index++)
                even_digit[index] <= 2'd0;
            last_bit <= 1'b0;
        end else begin
            for (int index = 1; index <= 3; index++)
                even_digit[index] <= digit[2 * index];
            last_bit <= bits[0];
        end
    end

    // alignment: at a rising edge, stage i of the sample taken k periods ago is at hand for
    // k = (i + 1) / 2 (odd stages, straight from the comparators) or k = i / 2 + 1 (even stages, via the
    // falling-edge register); B8 is 5 periods old, so stage i waits 5 - k more periods
    logic [1:0] s1 [1:4];
    logic [1:0] s2 [1:3];
    logic [1:0] s3 [1:3];
    logic [1:0] s4 [1:2];
    logic [1:0] s5 [1:2];
    logic [1:0] s6 [1:1];
    logic [1:0] s7 [1:1];
    logic [2:0] warm;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 1; index <= 4; index++) s1[index] <= 2'd0;
            for (int index = 1; index <= 3; index++) begin
                s2[index] <= 2'd0;
                s3[index] <= 2'd0;
            end
            for (int index = 1; index <= 2; index++) begin
                s4[index] <= 2'd0;
                s5[index] <= 2'd0;
            end
            s6[1] <= 2'd0;
            s7[1] <= 2'd0;
            code <= 8'd0;
            valid <= 1'b0;
            warm <= 3'd0;
        end else begin
            s1[1] <= digit[1];
            s3[1] <= digit[3];
            s5[1] <= digit[5];
            s7[1] <= digit[7];
            s2[1] <= even_digit[1];
            s4[1] <= even_digit[2];
            s6[1] <= even_digit[3];
            for (int index = 2; index <= 4; index++) s1[index] <= s1[index - 1];
            for (int index = 2; index <= 3; index++) begin
                s2[index] <= s2[index - 1];
                s3[index] <= s3[index - 1];
            end
            s4[2] <= s4[1];
            s5[2] <= s5[1];

            // redundant-sign correction: overlapping digits add up, the carries ripple into the MSBs
            code <= ({6'd0, s1[4]} << 6) + ({6'd0, s2[3]} << 5) + ({6'd0, s3[3]} << 4) + ({6'd0, s4[2]} << 3)
                  + ({6'd0, s5[2]} << 2) + ({6'd0, s6[1]} << 1) + {6'd0, s7[1]} + {7'd0, last_bit};

            // the pipeline holds a whole sample after five edges
            if (warm != 3'd5) warm <= warm + 3'd1;
            valid <= warm == 3'd5;
        end
    end

endmodule

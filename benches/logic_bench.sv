// Self-checking bench of the correction logic inside the model, on slow rising and falling ramps and on seeded
// random inputs. The bench watches the model's raw bits in the middle of the half period in which each stage holds
// them, adds up the digits of each sample itself, and requires the code of sample n, with valid high, just after
// each edge of period n + 5. It prints a line for each of the first ten failed samples, then 'samples_checked = N'
// and 'failures = N'.
`timescale 1ns / 1ps

module logic_bench;
    localparam real PERIOD = 50.0;
    localparam real VCM = 0.6;
    localparam real LSB = 0.8 / 256;

    // ramps from 8 LSB below to 8 LSB above the full scale in 1/8 LSB steps, then uniform random inputs over the
    // same span
    localparam int STEPS_PER_LSB = 8;
    localparam int MARGIN_LSB = 8;
    localparam int RAMP = 2 * STEPS_PER_LSB * (128 + MARGIN_LSB) + 1;
    localparam real SPAN = (128 + MARGIN_LSB) * LSB;
    localparam int SPAN_UV = (128 + MARGIN_LSB) * 3125;  // in uV, for $dist_uniform
    localparam int RANDOM = 4000;
    localparam int SAMPLES = 2 * RAMP + RANDOM;

    // reset from 1 ns until 5 ns into this period, before its sample is taken
    localparam int RELEASE_PERIOD = 3;
    localparam int REPORTED = 10;

    real vinp = VCM, vinn = VCM, vrp = 0.8, vrn = 0.4;
    logic clk = 1'b1, rst_n = 1'b1;
    `include "model_instance.svh"

    // stage decisions {H, L} by stage
    logic [1:0] decision [1:7];
    always_comb begin
        decision[1] = {b1h, b1l};
        decision[2] = {b2h, b2l};
        decision[3] = {b3h, b3l};
        decision[4] = {b4h, b4l};
        decision[5] = {b5h, b5l};
        decision[6] = {b6h, b6l};
        decision[7] = {b7h, b7l};
    end

    // period q starts as clk rises at q * PERIOD; sample q is taken as clk falls in it
    always #(PERIOD / 2) clk = ~clk;
    int period = 0;
    always @(posedge clk) period <= period + 1;

    // An initial value of 0 makes no edge, so the asynchronous reset would never act: rst_n falls once the bench runs.
    initial begin
        #1 rst_n = 1'b0;
        #(RELEASE_PERIOD * PERIOD + 4.0) rst_n = 1'b1;
    end

    // inputs
    real sample_input [0:SAMPLES - 1];
    initial begin
        integer state;
        if (!$value$plusargs("input_seed=%d", state)) state = 1;
        for (int n = 0; n < RAMP; n++) begin
            sample_input[n] = -SPAN + n * LSB / STEPS_PER_LSB;
            sample_input[RAMP + n] = SPAN - n * LSB / STEPS_PER_LSB;
        end
        for (int n = 2 * RAMP; n < SAMPLES; n++)
            sample_input[n] = $dist_uniform(state, -SPAN_UV, SPAN_UV) * 1.0e-6;
    end

    // sample q is set 10 ns into period q
    initial begin
        #10;
        for (int q = 0; q < SAMPLES; q++) begin
            vinp = VCM + sample_input[q] / 2;
            vinn = VCM - sample_input[q] / 2;
            #(PERIOD);
        end
    end

    // expected code of each sample, summed from the bits as they are observed
    int expected [0:SAMPLES - 1];
    int observed [0:SAMPLES - 1];
    bit unknown_bit [0:SAMPLES - 1];
    initial for (int n = 0; n < SAMPLES; n++) begin
        expected[n] = 0;
        observed[n] = 0;
        unknown_bit[n] = 1'b0;
    end

    task automatic record(input int n, input logic [1:0] pair, input int weight);
        if (n < 0 || n >= SAMPLES) return;
        if ($isunknown(pair)) unknown_bit[n] = 1'b1;
        else expected[n] += (int'(pair[1]) + int'(pair[0])) * weight;
        observed[n]++;
    endtask

    // Stage i decides on sample n as clk falls in period n + (i - 1) / 2 (odd stages) or as clk rises in period
    // n + i / 2 (even stages), and the extra comparator as clk rises in period n + 4. Each decision is read a
    // quarter period after its edge, well inside the half period for which the comparators hold it.
    always @(negedge clk) begin
        #(PERIOD / 4);
        for (int stage = 1; stage <= 7; stage += 2)
            record(period - (stage - 1) / 2, decision[stage], 1 << (7 - stage));
    end
    always @(posedge clk) begin
        #(PERIOD / 4);
        for (int stage = 2; stage <= 6; stage += 2)
            record(period - stage / 2, decision[stage], 1 << (7 - stage));
        record(period - 4, {1'b0, b8}, 1);
    end

    // checks of period p, which must hold the code of sample p - 5
    int failures = 0, checked = 0;
    bit failed [0:SAMPLES + 4];
    bit compared [0:SAMPLES + 4];
    initial for (int p = 0; p < SAMPLES + 5; p++) begin
        failed[p] = 1'b0;
        compared[p] = 1'b0;
    end

    task automatic fail(input int p, input string why);
        if (!failed[p]) begin
            failed[p] = 1'b1;
            failures++;
            if (failures <= REPORTED)
                $display("sample %0d: %s (period %0d, code %0d, valid %b, expected %0d)", p - 5, why, p, code,
                         valid, p >= 5 ? expected[p - 5] : -1);
        end
    endtask

    // Samples taken before reset is released are not whole and must not be valid; the sample of the period in
    // which it is released may be dropped; every later one must be valid.
    task automatic check(input int p);
        int n;
        n = p - 5;
        if (p >= SAMPLES + 5) return;
        if (valid !== 1'b1) begin
            if (valid !== 1'b0) fail(p, "valid unknown");
            else if (n > RELEASE_PERIOD) fail(p, "not valid");
            return;
        end
        if (n < RELEASE_PERIOD) begin
            fail(p, "valid for a sample taken in reset");
            return;
        end
        compared[p] = 1'b1;
        if (observed[n] != 8 || unknown_bit[n]) fail(p, "bits of the sample not all observed and known");
        else if (code !== expected[n][7:0]) fail(p, "wrong code");
    endtask

    // just after each edge of the period
    always @(posedge clk) begin
        #1;
        check(period);
    end
    always @(negedge clk) begin
        #1;
        check(period);
    end

    initial begin
        #((SAMPLES + 6) * PERIOD);
        for (int p = 0; p < SAMPLES + 5; p++) checked += compared[p];
        $display("samples_checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish(0);
    end
endmodule

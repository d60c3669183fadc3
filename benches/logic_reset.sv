// Reset of the correction logic inside the model, with the clock running and the model converting a ramp. From the
// power-up state, rst_n is asserted, released, asserted again in conversion and released again; code and valid
// are read 1 ns after every clock edge from the first assertion on, and each edge after which a bit of them is X
// or Z counts once. It prints a line for each of the first ten, then 'edges_checked = N' and 'unknown_after_reset = N'.
`timescale 1ns / 1ps

module logic_reset;
    localparam real PERIOD = 50.0;
    localparam real VCM = 0.6;
    localparam int PERIODS = 60;
    localparam int REPORTED = 10;

    // two resets, both edges between clock edges: times in periods
    localparam real FIRST_ASSERT = 2.3;
    localparam real FIRST_RELEASE = 6.6;
    localparam real SECOND_ASSERT = 24.8;
    localparam real SECOND_RELEASE = 29.1;

    real vinp = VCM, vinn = VCM, vrp = 0.8, vrn = 0.4;
    logic clk = 1'b1, rst_n = 1'b1;
    `include "model_instance.svh"

    always #(PERIOD / 2) clk = ~clk;

    // rising ramp over the full scale, one step a period, set 10 ns into each period
    initial begin
        #10;
        for (int q = 0; q < PERIODS; q++) begin
            vinp = VCM + (-0.4 + q * 0.8 / PERIODS) / 2;
            vinn = VCM - (-0.4 + q * 0.8 / PERIODS) / 2;
            #(PERIOD);
        end
    end

    initial begin
        #(FIRST_ASSERT * PERIOD) rst_n = 1'b0;
        #((FIRST_RELEASE - FIRST_ASSERT) * PERIOD) rst_n = 1'b1;
        #((SECOND_ASSERT - FIRST_RELEASE) * PERIOD) rst_n = 1'b0;
        #((SECOND_RELEASE - SECOND_ASSERT) * PERIOD) rst_n = 1'b1;
    end

    // every bit of code and valid, after each clock edge once reset has been asserted
    int unknown = 0, edges = 0;
    bit armed = 1'b0;
    always @(negedge rst_n) armed = 1'b1;

    always @(clk) begin
        #1;
        if (armed) begin
            bit seen;
            seen = 1'b0;
            for (int index = 0; index < 9; index++) begin
                logic level;
                level = index < 8 ? code[index] : valid;
                if (level === 1'bx || level === 1'bz) seen = 1'b1;
            end
            edges++;
            if (seen) begin
                unknown++;
                if (unknown <= REPORTED)
                    $display("unknown at %0.1f ns: rst_n %b, code %b, valid %b", $realtime, rst_n, code, valid);
            end
        end
    end

    initial begin
        #(PERIODS * PERIOD);
        $display("edges_checked = %0d", edges);
        $display("unknown_after_reset = %0d", unknown);
        $finish(0);
    end
endmodule

// Drives the model with one differential input per sample and writes each sample's code.
`timescale 1ns / 1ps

module model_bench;
    real vinp = 0.6, vinn = 0.6, vrp, vrn, vcm, vr;
    logic clk = 1'b1, rst_n = 1'b1;
    `include "model_instance.svh"

    // 20 MHz: period q starts as CLK rises at 50q ns, and sample q is taken as CLK falls at 50q + 25 ns
    always #25 clk = ~clk;

    real inputs [$];
    initial begin
        string path, out_path;
        integer file, out, found, count;
        real value;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "model_bench: no +stimulus=FILE");
        if (!$value$plusargs("codes=%s", out_path)) $fatal(1, "model_bench: no +codes=FILE");
        if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "model_bench: no +vcm=");
        if (!$value$plusargs("vr=%f", vr)) $fatal(1, "model_bench: no +vr=");
        vrp = vcm + vr / 2;
        vrn = vcm - vr / 2;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_bench: can't open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%f\n", value);
            if (found != 1) $fatal(1, "model_bench: unreadable line in %s", path);
            inputs.push_back(value);
        end
        $fclose(file);
        count = inputs.size();
        if (count == 0) $fatal(1, "model_bench: %s holds no sample", path);
        out = $fopen(out_path, "w");

        // Sample q is set 10 ns into period q + 1, and its code leaves the logic after rising edge q + 6, so it is
        // read 10 ns into period q + 6. Period 0 repeats the first input, since valid rises a period after the
        // first whole sample following reset.
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        #9;
        for (int q = -1; q < count + 5; q++) begin
            if (q >= 5) begin
                if (valid !== 1'b1) $fatal(1, "model_bench: code of sample %0d not valid", q - 5);
                $fdisplay(out, "%.9e %0d", inputs[q - 5], code);
            end
            if (q < count) begin
                vinp = vcm + inputs[q < 0 ? 0 : q] / 2;
                vinn = vcm - inputs[q < 0 ? 0 : q] / 2;
            end
            #50;
        end
        $fclose(out);
        $finish;
    end
endmodule

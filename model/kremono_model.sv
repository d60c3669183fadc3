// Real-number model of the Kremono analog macro, with the correction logic it feeds.
// Each stage samples its input at the end of its sampling phase, decides with its two measured thresholds and
// holds Vo = f*[(1 + c)*Vi - c*(D - 1)*Vr]*(1 - e) for the next stage; stage 1 adds the bootstrapped switch's
// harmonics and the input-referred noise to what it samples, and the extra comparator decides on stage 7's
// residue. The raw bits reach kremono_correct with the timing of the comparators.

`timescale 1ns / 1ps

module kremono_model (
    input  real         VINP,
    input  real         VINN,
    input  real         VRP,
    input  real         VRN,
    input  real         IBIAS,
    input  logic        CLK,
    input  real         VDD,
    input  real         VSS,
    input  logic        rst_n,
    output logic        B1H, B1L, B2H, B2L, B3H, B3L, B4H, B4L, B5H, B5L, B6H, B6L, B7H, B7L, B8,
    output logic [7:0]  code,
    output logic        valid
);

    // parameters of one corner and sample, from the characterisation decks
    real c [1:7];              // Cs/Cf
    real f [1:7];              // 1/(1 + 1/(beta*A))
    real e [1:7];              // settling error at the next stage's sampling instant
    real th_high [1:7];        // differential thresholds, V
    real th_low [1:7];
    real th_extra;
    real a2, a3;               // switch harmonics, sampled = vi + a2*vi^2 + a3*vi^3
    real noise_rms;            // input-referred, V
    integer seed;
    integer noise_on;

    function automatic real value_of(input string name);
        integer file, found;
        string key;
        real number;
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "kremono_model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "kremono_model: can't open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %f\n", key, number);
            if (found == 2 && key == name) begin
                $fclose(file);
                return number;
            end
        end
        $fclose(file);
        $fatal(1, "kremono_model: %s is missing from %s", name, path);
        return 0.0;
    endfunction

    initial begin
        for (int stage = 1; stage <= 7; stage++) begin
            c[stage] = value_of($sformatf("c_%0d", stage));
            f[stage] = value_of($sformatf("f_%0d", stage));
            e[stage] = value_of($sformatf("e_%0d", stage));
            th_high[stage] = value_of($sformatf("th_high_%0d", stage));
            th_low[stage] = value_of($sformatf("th_low_%0d", stage));
        end
        th_extra = value_of("th_extra");
        a2 = value_of("a2");
        a3 = value_of("a3");
        noise_rms = value_of("noise_rms");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
    end

    // one Gaussian draw from the seeded sequence, in volts
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    function automatic real residue(input int stage, input real vi, input int digit);
        return f[stage] * ((1.0 + c[stage]) * vi - c[stage] * (digit - 1) * (VRP - VRN)) * (1.0 - e[stage]);
    endfunction

    // residues held for the next stage, and each stage's decisions
    real held [1:7];
    logic [1:0] decided [1:7];
    logic extra;

    task automatic decide(input int stage, input real vi);
        decided[stage] = {vi > th_high[stage], vi > th_low[stage]};
        held[stage] = residue(stage, vi, int'(decided[stage][1]) + int'(decided[stage][0]));
    endtask

    initial begin
        for (int stage = 1; stage <= 7; stage++) begin
            held[stage] = 0.0;
            decided[stage] = 2'b00;
        end
        extra = 1'b0;
    end

    // PH1 ends as CLK falls: stage 1 samples the input, odd stages the even stages' residues
    always @(negedge CLK) begin
        real vi;
        vi = VINP - VINN;
        vi = vi + a2 * vi * vi + a3 * vi * vi * vi;
        if (noise_on != 0) vi = vi + noise_rms * gaussian();
        decide(7, held[6]);
        decide(5, held[4]);
        decide(3, held[2]);
        decide(1, vi);
    end

    // PH2 ends as CLK rises: even stages sample the odd stages' residues, the extra comparator stage 7's
    always @(posedge CLK) begin
        extra = held[7] > th_extra;
        decide(6, held[5]);
        decide(4, held[3]);
        decide(2, held[1]);
    end

    // Comparator outputs: a decision shows 0.3 ns after its sampling edge and is held until 0.5 ns after the
    // half period that follows, as the latch clocks lag CLK.
    always @(negedge CLK) begin
        #0.3 {B1H, B1L} = decided[1];
        {B3H, B3L} = decided[3];
        {B5H, B5L} = decided[5];
        {B7H, B7L} = decided[7];
        #0.2 {B2H, B2L, B4H, B4L, B6H, B6L, B8} = '0;
    end
    always @(posedge CLK) begin
        #0.3 {B2H, B2L} = decided[2];
        {B4H, B4L} = decided[4];
        {B6H, B6L} = decided[6];
        B8 = extra;
        #0.2 {B1H, B1L, B3H, B3L, B5H, B5L, B7H, B7L} = '0;
    end

    initial {B1H, B1L, B2H, B2L, B3H, B3L, B4H, B4L, B5H, B5L, B6H, B6L, B7H, B7L, B8} = '0;

    kremono_correct logic_core (
        .clk(CLK), .rst_n,
        .bits({B1H, B1L, B2H, B2L, B3H, B3L, B4H, B4L, B5H, B5L, B6H, B6L, B7H, B7L, B8}),
        .code, .valid
    );

endmodule

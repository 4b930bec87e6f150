// Testbench of the trim search on the real-number model with shorted inputs, for one case.
`timescale 1ns / 1ps

module trim_sar_bench;

    // CASE

    parameter real OFFSET = 0.0;               // input-referred at code 0 (V)
    parameter real STEP = 0.6 / 1536.0;        // trim step (V)
    parameter real W0 = 1.0;                   // trim bit weights (steps)
    parameter real W1 = 2.0;
    parameter real W2 = 4.0;
    parameter real W3 = 8.0;
    parameter real W4 = 16.0;
    parameter real NOISE = 3.6e-4;             // input-referred rms a sample (V)
    parameter integer SEED = 1;
    parameter bit HOLD_START = 1'b0;           // start stays high after the search

    localparam integer SEARCH_CYCLES = 7 * (64 + 8192 + 2);
    localparam integer HELD_CYCLES = 100;      // watched after done with start held

    // ACCEPTANCE

    // Sum of the triangular weights and of their squares over one 8192-cycle count
    localparam real WEIGHT_SUM = 4096.0 * 4097.0;
    localparam real SQUARE_SUM = 2.0 * 4096.0 * 4097.0 * 8193.0 / 6.0;

    // One count reads the residual with the noise's rms times sqrt(SQUARE_SUM) / WEIGHT_SUM
    // (4.6 uV at 360 uV a sample), and the last decision compares two counts. A code passes when
    // its residual is within four standard deviations of that difference, plus 1 uV for the
    // loop's own error in a count, of the smallest residual of any code.
    localparam real COUNT_RMS = NOISE * $sqrt(SQUARE_SUM) / WEIGHT_SUM;
    localparam real TOLERANCE = 4.0 * $sqrt(2.0) * COUNT_RMS + 1.0e-6;

    function automatic real trim_offset(input logic [5:0] code);
        real magnitude;
        magnitude = W0 * code[0] + W1 * code[1] + W2 * code[2] + W3 * code[3] + W4 * code[4];
        return (code[5] ? -magnitude : magnitude) * STEP;
    endfunction

    function automatic integer signed_code(input logic [5:0] code);
        return code[5] ? -integer'(code[4:0]) : integer'(code[4:0]);
    endfunction

    // SEARCH ON THE MODEL

    dsm2_search #(
        .OFFSET(OFFSET),
        .STEP(STEP),
        .W0(W0),
        .W1(W1),
        .W2(W2),
        .W3(W3),
        .W4(W4),
        .NOISE(NOISE),
        .SEED(SEED),
        .HOLD_START(HOLD_START),
        .REPORT(1'b0)
    ) run ();

    // CHECK

    integer code;
    integer nearest;
    integer kept;
    real residual;
    real nearest_residual;
    logic [5:0] candidate;
    logic [5:0] found;
    logic accepted;

    initial begin
        wait (run.finished);
        if (!run.done) begin
            $display("verdict fail reason no_done cycles %0d", run.cycles);
            $finish;
        end

        // nearest code over the whole range, -0 aside
        nearest_residual = OFFSET;
        nearest = 0;
        for (int index = 1; index < 64; index++) begin
            candidate = 6'(index);
            if (candidate == 6'b100000) continue;
            if ($abs(OFFSET + trim_offset(candidate)) < $abs(nearest_residual)) begin
                nearest_residual = OFFSET + trim_offset(candidate);
                nearest = signed_code(candidate);
            end
        end
        found = run.trim;
        code = signed_code(found);
        residual = OFFSET + trim_offset(found);
        accepted = $abs(residual) <= $abs(nearest_residual) + TOLERANCE && !run.busy && run.cycles == SEARCH_CYCLES;

        // A start held high must not begin another search, which would clear the code.
        kept = 0;
        if (HOLD_START) begin
            repeat (HELD_CYCLES) begin
                @(negedge run.clk);
                if (run.done && !run.busy && run.trim == found) kept = kept + 1;
            end
            accepted = accepted && kept == HELD_CYCLES;
        end

        $display("verdict %s code %0d nearest %0d residual_uv %.3f nearest_uv %.3f tolerance_uv %.3f cycles %0d busy %b held %0d",
                 accepted ? "pass" : "fail",
                 code, nearest, residual * 1.0e6, nearest_residual * 1.0e6, TOLERANCE * 1.0e6, run.cycles, run.busy, kept);
        $finish;
    end

endmodule

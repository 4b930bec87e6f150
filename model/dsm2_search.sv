// The trim search's RTL run on the real-number model with shorted inputs, from reset to done.
`timescale 1ns / 1ps

module dsm2_search #(
    parameter real VREF = 0.6,
    parameter real A1 = 0.5,
    parameter real A2 = 0.5,
    parameter real SWITCHED1 = 0.0,
    parameter real SWITCHED2 = 0.0,
    parameter real GAIN1 = 1.0e5,
    parameter real GAIN2 = 1.0e5,
    parameter real SETTLE1 = 0.0,
    parameter real SETTLE2 = 0.0,
    parameter real OFFSET = 0.0,
    parameter real STEP = 0.6 / 1536.0,
    parameter real W0 = 1.0,
    parameter real W1 = 2.0,
    parameter real W2 = 4.0,
    parameter real W3 = 8.0,
    parameter real W4 = 16.0,
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real X1_LIMIT = 0.9,
    parameter real X2_LIMIT = 0.9,
    parameter real NOISE = 0.0,
    parameter integer SEED = 1,
    parameter bit HOLD_START = 1'b0,           // start stays high after the search
    parameter bit REPORT = 1'b1                // print the code and finish
);

    localparam real PERIOD = 500.0;            // 2 MHz (ns)
    localparam integer SEARCH_CYCLES = 7 * (64 + 8192 + 2);
    localparam integer LIMIT_CYCLES = SEARCH_CYCLES + 100;

    // MODULATOR AND SEARCH

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       y;
    logic       dout = 1'b0;
    logic [5:0] trim;
    logic       busy;
    logic       done;
    real        x1;
    real        x2;

    always #(PERIOD / 2.0) clk = ~clk;

    dsm2_model #(
        .VREF(VREF), .A1(A1), .A2(A2), .SWITCHED1(SWITCHED1), .SWITCHED2(SWITCHED2),
        .GAIN1(GAIN1), .GAIN2(GAIN2), .SETTLE1(SETTLE1), .SETTLE2(SETTLE2),
        .OFFSET(OFFSET), .STEP(STEP), .W0(W0), .W1(W1), .W2(W2), .W3(W3), .W4(W4),
        .COMPARATOR_OFFSET(COMPARATOR_OFFSET), .X1_LIMIT(X1_LIMIT), .X2_LIMIT(X2_LIMIT),
        .NOISE(NOISE), .SEED(SEED)
    ) modulator (.clk(clk), .rst_n(rst_n), .vin(0.0), .trim(trim), .y(y), .x1(x1), .x2(x2));

    // The model sets y at the rising edge, where the search samples it. The output latch holds
    // each decision until the next edge, so y is passed on at the falling edge.
    always @(negedge clk) dout <= y;

    trim_sar search (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .dout(dout),
        .trim(trim),
        .busy(busy),
        .done(done)
    );

    // RUN

    integer cycles;
    integer code;
    logic   finished = 1'b0;

    initial begin
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = HOLD_START;

        cycles = 0;
        while (!done && cycles < LIMIT_CYCLES) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        code = trim[5] ? -integer'(trim[4:0]) : integer'(trim[4:0]);
        finished = 1'b1;
        if (REPORT) begin
            $display("search %0s code %0d cycles %0d busy %b", done ? "done" : "unfinished", code, cycles, busy);
            $finish;
        end
    end

endmodule

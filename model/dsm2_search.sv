// The trim search's RTL run on the real-number model with shorted inputs, from reset to done.
`timescale 1ns / 1ps

module dsm2_search #(
`include "dsm2_parameters.svh"
    ,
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
`include "dsm2_overrides.svh"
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

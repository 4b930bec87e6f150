// Reset test of the trim search: no output may be unknown from reset on, through a whole search.
`timescale 1ns / 1ps

module trim_sar_reset;

    localparam real PERIOD = 500.0;
    localparam integer LIMIT_CYCLES = 7 * (64 + 8192 + 2) + 100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       dout = 1'bx;                   // the modulator's latch is unknown at power-up
    logic [5:0] trim;
    logic       busy;
    logic       done;

    always #(PERIOD / 2.0) clk = ~clk;

    trim_sar search (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .dout(dout),
        .trim(trim),
        .busy(busy),
        .done(done)
    );

    // CHECK

    logic [7:0] outputs;
    logic [7:0] unknown = '0;                  // bits seen unknown at least once
    logic       checking = 1'b0;

    assign outputs = {done, busy, trim};

    task automatic check();
        for (int index = 0; index < 8; index++) begin
            if ($isunknown(outputs[index])) unknown[index] = 1'b1;
        end
    endtask

    always @(negedge clk) if (checking) check();

    // RUN

    integer cycles;
    integer state = 7;

    initial begin
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        check();
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (8) @(negedge clk);

        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < LIMIT_CYCLES) begin
            dout = $random(state);
            @(negedge clk);
            cycles = cycles + 1;
        end
        dout = 1'bx;
        repeat (8) @(negedge clk);

        for (int index = 0; index < 8; index++) begin
            if (unknown[index]) $display("unknown output bit %0d of {done, busy, trim}", index);
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

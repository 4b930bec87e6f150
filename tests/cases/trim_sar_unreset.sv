// Trim search stand-in whose trim and done are unknown after reset, for the reset test's own tests.
module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic [5:0] trim,
    output logic       busy,
    output logic       done
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) busy <= 1'b0;
        else busy <= start;
    end

    always_ff @(posedge clk) begin
        if (start) trim <= 6'b000000;
        done <= 1'b0;
    end

endmodule

// Real-number model of the trimmed second-order delta-sigma modulator, one update a clock cycle.
module dsm2_model #(
`include "dsm2_parameters.svh"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,                    // differential input (V)
    input  logic [5:0] trim,                   // trim[5] negative, trim[4:0] magnitude
    output logic       y,                      // 1 puts +VREF in the feedback
    output real        x1,
    output real        x2
);

    // LEAK AND GAIN OF A DELAYING INTEGRATOR WITH FINITE OTA GAIN

    // Every capacitor whose top plate joins the summing node in the integration phase carries
    // the node's error of -x/GAIN away when it leaves, not Cs alone: the first integrator's
    // trim units at every code and the second's Cr2, which SWITCHED adds to the leak.
    localparam real POLE1 = (1.0 + 1.0 / GAIN1) / (1.0 + (1.0 + A1 + SWITCHED1) / GAIN1);
    localparam real POLE2 = (1.0 + 1.0 / GAIN2) / (1.0 + (1.0 + A2 + SWITCHED2) / GAIN2);
    localparam real SCALE1 = A1 * (1.0 - SETTLE1) / (1.0 + (1.0 + A1 + SWITCHED1) / GAIN1);
    localparam real SCALE2 = A2 * (1.0 - SETTLE2) / (1.0 + (1.0 + A2 + SWITCHED2) / GAIN2);

    // TRIM

    function automatic real trim_offset(input logic [5:0] code);
        real magnitude;
        magnitude = W0 * code[0] + W1 * code[1] + W2 * code[2] + W3 * code[3] + W4 * code[4];
        return (code[5] ? -magnitude : magnitude) * STEP;
    endfunction

    // SEEDED GAUSSIAN NOISE (BOX-MULLER)

    integer state;

    function automatic real uniform();
        integer draw;
        draw = $random(state);
        return ($itor(draw & 32'h7fffffff) + 1.0) / 2147483649.0;
    endfunction

    function automatic real gaussian();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // ONE CYCLE

    // The comparator decides on x2 as phase 1 begins, and both integrators take that
    // decision in the same cycle, so y[n] = sign(x2[n]). The one-step check (dsm2_step) calls
    // these functions with the transistor run's states.
    function automatic logic decide(input real x2_now);
        return (x2_now - COMPARATOR_OFFSET) > 0.0;
    endfunction

    function automatic real next_x1(input real x1_now, input real vin_now, input logic [5:0] code,
                                    input real noise, input logic decision);
        real input_sample;
        input_sample = vin_now + OFFSET + trim_offset(code) + noise;
        return clip(POLE1 * x1_now + SCALE1 * (input_sample - (decision ? VREF : -VREF)), X1_LIMIT);
    endfunction

    function automatic real next_x2(input real x2_now, input real x1_now, input logic decision);
        return clip(POLE2 * x2_now + SCALE2 * (x1_now - (decision ? VREF : -VREF)), X2_LIMIT);
    endfunction

    // LOOP

    logic decision;
    real noise;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state = SEED;
            x1 = 0.0;
            x2 = 0.0;
            y = 1'b0;
        end else begin
            decision = decide(x2);
            noise = NOISE * gaussian();
            x2 = next_x2(x2, x1, decision);
            x1 = next_x1(x1, vin, trim, noise, decision);
            y = decision;
        end
    end

endmodule

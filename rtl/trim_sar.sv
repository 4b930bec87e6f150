// Successive-approximation search of the first integrator's trim code from the modulator's bitstream.
module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic [5:0] trim,                   // trim[5] negative, trim[4:0] magnitude
    output logic       busy,
    output logic       done
);

    // COUNT SIZES

    localparam int SETTLE_CYCLES = 64;
    localparam int COUNT_CYCLES = 8192;
    localparam int DECISIONS = 7;

    localparam int POSITION_BITS = $clog2(COUNT_CYCLES);
    localparam int PEAK_WEIGHT = COUNT_CYCLES / 2;
    localparam int WEIGHT_BITS = $clog2(PEAK_WEIGHT + 1);
    localparam int WEIGHT_SUM = PEAK_WEIGHT * (PEAK_WEIGHT + 1);
    localparam int COUNT_BITS = $clog2(WEIGHT_SUM + 1);
    localparam int HALF_SUM = WEIGHT_SUM / 2;
    localparam int RESIDUAL_BITS = $clog2(HALF_SUM + 1);
    localparam int DECISION_BITS = $clog2(DECISIONS);

    typedef enum logic [1:0] {
        SETTLE,                                // wait for the loop at the code under test
        COUNT,                                 // weighted count of the bitstream
        RESOLVE,                               // count to sign and residual
        DECIDE                                 // keep or drop the code, set the next one
    } phase_t;

    phase_t                   phase;
    logic [POSITION_BITS-1:0] position;        // cycle within the wait or the count
    logic [DECISION_BITS-1:0] decision;
    logic [COUNT_BITS-1:0]    count;           // weighted count of high bits, then the residual
    logic                     above;
    logic [RESIDUAL_BITS-1:0] best;            // residual of the code kept so far
    logic                     negative;
    logic [4:0]               magnitude;

    // TRIANGULAR WEIGHT

    // The weight rises 1 to 4096 over the first half of the count and falls 4096 to 1 over the
    // second, so each half is a plain ramp of the position's low bits.
    localparam int RAMP_BITS = POSITION_BITS - 1;

    logic [RAMP_BITS-1:0]   ramp;
    logic [WEIGHT_BITS-1:0] weight;

    assign ramp = position[RAMP_BITS-1:0] ^ {RAMP_BITS{position[POSITION_BITS-1]}};
    assign weight = WEIGHT_BITS'(ramp) + 1'b1;

    // RESIDUAL

    // The count is above half when the code under test leaves the input-referred offset
    // positive, which makes the bitstream mostly high.
    logic                     over_half;
    logic [RESIDUAL_BITS-1:0] distance;

    assign over_half = count > COUNT_BITS'(HALF_SUM);
    assign distance = over_half ? RESIDUAL_BITS'(count - COUNT_BITS'(HALF_SUM))
                                : RESIDUAL_BITS'(COUNT_BITS'(HALF_SUM) - count);

    // DECISIONS

    logic [RESIDUAL_BITS-1:0] residual;
    logic                     keep;
    logic [4:0]               kept;
    logic [4:0]               probe;
    logic [4:0]               step_up;
    logic                     better;

    assign residual = count[RESIDUAL_BITS-1:0];

    // A magnitude bit is kept while the residual keeps the sign that the first decision found.
    assign keep = above == negative;
    assign kept = keep ? trim[4:0] : magnitude;
    assign probe = 5'b10000 >> (decision - 1'b1);
    assign step_up = &kept ? kept : kept + 1'b1;
    assign better = residual < best;

    // START

    // A search begins on a rising start only, so a start held high after done keeps the code.
    logic start_held;
    logic start_rise;

    assign start_rise = start && !start_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_held <= 1'b0;
        else start_held <= start;
    end

    // SEARCH

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= SETTLE;
            position <= '0;
            decision <= '0;
            count <= '0;
            above <= 1'b0;
            best <= '0;
            negative <= 1'b0;
            magnitude <= '0;
            trim <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else if (!busy) begin
            if (start_rise) begin
                phase <= SETTLE;
                position <= '0;
                decision <= '0;
                negative <= 1'b0;
                magnitude <= '0;
                trim <= '0;
                busy <= 1'b1;
                done <= 1'b0;
            end
        end else begin
            case (phase)
                SETTLE: begin
                    position <= position + 1'b1;
                    if (position == POSITION_BITS'(SETTLE_CYCLES - 1)) begin
                        position <= '0;
                        count <= '0;
                        phase <= COUNT;
                    end
                end

                COUNT: begin
                    position <= position + 1'b1;
                    count <= count + (dout ? COUNT_BITS'(weight) : '0);
                    if (position == POSITION_BITS'(COUNT_CYCLES - 1)) phase <= RESOLVE;
                end

                RESOLVE: begin
                    above <= over_half;
                    count <= COUNT_BITS'(distance);
                    phase <= DECIDE;
                end

                DECIDE: begin
                    position <= '0;
                    decision <= decision + 1'b1;
                    phase <= SETTLE;

                    // sign at code 0, then bits 4 down to 0, then code c against c + 1
                    if (decision == '0) begin
                        negative <= above;
                        best <= residual;
                        trim <= {above, 5'b10000};
                    end else if (decision < DECISION_BITS'(DECISIONS - 2)) begin
                        magnitude <= kept;
                        if (keep) best <= residual;
                        trim <= {negative, kept | (probe >> 1)};
                    end else if (decision == DECISION_BITS'(DECISIONS - 2)) begin
                        magnitude <= kept;
                        if (keep) best <= residual;
                        trim <= {negative, step_up};
                    end else begin
                        if (better) magnitude <= trim[4:0];
                        trim <= {negative, better ? trim[4:0] : magnitude};
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule

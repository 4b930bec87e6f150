// One cycle of the real-number model from each state of a recorded run, for the one-step check.
`timescale 1ns / 1ps

module dsm2_step #(
`include "dsm2_parameters.svh"
);

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       y;
    real        x1;
    real        x2;

    // The instance is never clocked. Its functions are called with the recorded states.
    dsm2_model #(
`include "dsm2_overrides.svh"
    ) model (.clk(clk), .rst_n(rst_n), .vin(0.0), .trim(6'b0), .y(y), .x1(x1), .x2(x2));

    // STEPS

    // Each line of the states file holds the input, the trim word (trim[5] negative), x1, x2,
    // the decision taken (1 or 0) and x2 at the comparator's edge. Each line of the predictions
    // file holds x1 and x2 of the next cycle and the model comparator's decision at that edge.
    string      states_path;
    string      predictions_path;
    integer     states;
    integer     predictions;
    integer     fields;
    integer     steps;
    real        vin_now;
    integer     word;
    real        x1_now;
    real        x2_now;
    integer     taken;
    real        x2_edge;

    initial begin
        if (!$value$plusargs("states=%s", states_path) || !$value$plusargs("predictions=%s", predictions_path)) begin
            $display("error: give +states=FILE and +predictions=FILE");
            $finish;
        end
        states = $fopen(states_path, "r");
        if (states == 0) begin
            $display("error: cannot read %s", states_path);
            $finish;
        end
        predictions = $fopen(predictions_path, "w");
        if (predictions == 0) begin
            $display("error: cannot write %s", predictions_path);
            $finish;
        end

        steps = 0;
        while (!$feof(states)) begin
            fields = $fscanf(states, "%f %d %f %f %d %f\n", vin_now, word, x1_now, x2_now, taken, x2_edge);
            if (fields == 6) begin
                $fwrite(predictions, "%.12e %.12e %0d\n",
                        model.next_x1(x1_now, vin_now, 6'(word), 0.0, taken != 0),
                        model.next_x2(x2_now, x1_now, taken != 0),
                        model.decide(x2_edge) ? 1 : 0);
                steps = steps + 1;
            end else if (fields != -1) begin
                $display("error: step %0d has %0d fields, not 6", steps + 1, fields);
                $finish;
            end
        end
        $fclose(states);
        $fclose(predictions);
        $display("steps = %0d", steps);
        $finish;
    end

endmodule

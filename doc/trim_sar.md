# Trim search logic

trim_sar (rtl/trim_sar.sv) chooses the first integrator's trim code from the modulator's bitstream while the inputs are shorted. It runs on the modulator clock, takes seven decisions of 8258 cycles each, and holds the code it found on trim until the next start. The decision sequence and the count's resolution are described in the note Trim search, under doc/notes.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | modulator clock, 2 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | starts a search when it rises, seen as low at one rising edge of clk and high at the next, while busy is low |
| dout | input | 1 | modulator bitstream, 1 while the feedback is +VREF |
| trim | output | 6 | trim code, trim[5] negative and trim[4:0] the magnitude (-31 to +31) |
| busy | output | 1 | high from the edge that takes start to the edge that raises done |
| done | output | 1 | high once a search has finished, until the next start |

Every output comes from a register, so trim changes only at rising edges of clk and never glitches between them. Reset clears trim to code 0 and busy and done to 0.

## Timing

| item | value |
|---|---|
| dout sampled | rising edge of clk, so dout must be stable around it (the modulator's output latch holds each decision for a cycle) |
| settling wait before each count | 64 cycles |
| count per decision | 8192 cycles, triangular weights 1 to 4096 to 1 |
| decision | 8258 cycles (wait, count, one cycle to resolve, one to decide) |
| start to done | 57,806 cycles after the edge that takes start (28.9 ms at 2 MHz) |
| a start held high | starts one search only, and done and the code stay until start falls and rises again |

The trim code under test changes at the edge that ends each decision, and the code found is applied at the edge that raises done.

## Implementation

The logic goes through the kit's stock OpenROAD flow on sky130hd (scripts/logic_flow.tcl), timed at 50 MHz, 25 times the modulator clock, with 4 ns input and output budgets, 0.25 ns of clock uncertainty and a 5% derate on both edges. The slow corner is sky130_fd_sc_hd__ss_n40C_1v60 and the fast corner sky130_fd_sc_hd__ff_n40C_1v95.

At 1.60 V the kit's slow cells are slower cold than hot. On one routed layout, OpenSTA gave 5.37 ns of setup slack with the -40 C Liberty against 6.20 ns with the 100 C one, so the flow times the cold one. The kit has no Liberty at 125 C, and the 5.5 ns of margin at 50 MHz covers the step from 100 C.

Figures from `signoff sim signoff/dsm2.toml logic_flow` (routed layout, parasitics from OpenRCX):

| figure | value |
|---|---|
| router violations | 0 |
| worst setup slack, both corners | 5.56 ns (slow, dout through the count's adder) |
| worst hold slack, both corners | 0.09 ns (fast) |
| shortest clock period (report_clock_min_period) | 14.4 ns |
| cells (no fill or taps) | 84 flip-flops, 629 logic cells, 74 repair buffers, 16 clock cells |
| cell area | 7566 um2, 36% of a 148 x 148 um die |

These figures are from the logic before a search began on a rising start only. With the start's edge register, `tclsh scripts/logic_flow.tcl` run by hand gave 0 router violations, 6.69 ns of setup slack and 0.09 ns of hold slack, and the cell counts and area were not read again.

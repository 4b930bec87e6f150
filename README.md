# pepsigma

pepsigma is a trimmed second-order, single-bit switched-capacitor delta-sigma modulator, delivered as a hard macro on SKY130 for the telemetry ADC of a power-management chip. It runs from 1.62 V to 1.98 V over -40 C to 125 C, is clocked at 2 MHz, takes a 0.6 V reference and a 10 uA bias current, and has a full scale of +-0.6 V differential. Its main figure is the input offset after production trim.

```
            vref ──► ref_ladder ──► VREFMID, TRIMP, TRIMN, VCMO
           ibias ──► bias_gen   ──► OTA biases
   phi1, phi2, y ──► phase_gen  ──► phases, DAC and trim selects, dout
                                     │
 vinp ─┐   ┌───────────────────────┐ │ ┌───────────────────────┐
       ├──►│ integrator1           ├─┼►│ integrator2           ├──► x2 ──► strongarm ──► y
 vinn ─┘   │ Cs1, Ci1, OTA1, CMFB, │ x1│ Cs2, Cr2, Ci2, OTA2,  │
           │ 6-bit trim array      │   │ CMFB                  │
           └──────────▲────────────┘   └──────────▲────────────┘
                      └─────── DAC: y VREF ────────┘
```

The loop is the Boser-Wooley arrangement of two delaying integrators, a1 = a2 = 0.5, so the noise transfer is (1 - z^-1)^2. Both integrators use fully differential folded-cascode OTAs with lvt PMOS input pairs and switched-capacitor common-mode feedback. Cs1, Ci1 and the trim units are drawn from one 3.1 um MIM unit, and the trim injects charge through 31 units a side switched between TRIMP and TRIMN (VREF/32 apart), giving a step of 0.39 mV over +-12 mV.

## Results

The first integrator is drawn (layout/integrator1.tcl) and passes DRC in KLayout and Magic and LVS in netgen. Every bench that includes it (settle, startup, supply, and the offset and dc command benches) simulates Magic's extraction with capacitance only, each transistor's fingers merged into one device (scripts/merge_extracted.tcl). The loop and noise benches build the first integrator from its schematic pieces with the extracted wiring lumped beside them (benches/include/int1_wiring.spice). signoff labels every row "met on the schematic", because the other blocks of each bench are not drawn; the column below says what each bench simulates.

The figures are from the sign-off in CI (.ci/run in a fresh clone of f05e756 beside the shared folder), where the modulator's configuration ended SIGNOFF PASS and the first integrator's SIGNOFF OPEN (settle_extracted, pending with a tool reason), with all four planted faults caught. Limits are the specification's; the project's own rows (phase generator, comparator, wrong decisions) are in signoff/dsm2.toml.

| row | limit | tt | ss_hot | ss_cold | ff_cold | first integrator |
|---|---|---|---|---|---|---|
| settle_diff (ns) | at most 200 | 140.3 | 184.7 | 170.3 | 109.9 | extracted |
| settle_cm (ns) | at most 200 | 91.3 | 146.8 | 163.7 | 56.1 | extracted |
| pm_int1 (deg) | at least 55 | 67.7 | 66.8 | 66.3 | 68.3 | schematic pieces, lumped wiring |
| pm_int2 (deg) | at least 55 | 70.7 | 70.1 | 69.7 | 71.1 | (not in the bench) |
| startup (cycles) | at most 20 | 14 | 15 | 16 | 14 | extracted |
| dc_typical, dc_corners (% FS) | at most 1 | 0.0113 | 0.0482 | 0.0191 | 0.0072 | extracted |
| dc_wrong_decisions | 0 | 0 | 0 | 0 | 0 | extracted |
| model_agreement (% FS, model against transistors) | at most 0.3 | 0.0121 | 0.0241 | 0.0000 | 0.0241 | extracted |
| supply_typical (uA) | at most 500 | 357.2 | | | | extracted |
| noise_inband (uVrms, stretch, estimate) | at most 25 | 30.3 | 32.8 | 26.9 | 28.0 | schematic pieces, lumped wiring |
| sndr_model (dB, stretch, model) | at least 85 | 75.95 | 75.17 | 76.71 | 76.62 | model |

The dc rows in that CI were scaled by vref_i, measured inside the macro after the 100 Ohm source and the route, which takes the ladder's own load on the reference (about 20 uA, 2 mV) out of the figure. error_pct_fs is now taken against the bench's 0.6 V source, with the earlier figure beside it as error_internal_pct_fs. The dc bench at tt, run by hand, gives error_pct_fs 0.1696 and error_internal_pct_fs 0.0113 (extracted first integrator), and the other corners have not been run again. The same run gives the model's one-step rows: model_state_x1 0.0274% and model_state_x2 0.0429% (at most 2%) and model_comparator 0 decisions (model against extracted).

The trim search's rows are met at one corner each: logic_bench 0 failures over 23 cases, logic_reset 0 unknown outputs, and the routed logic has 0 violations, 5.56 ns of setup slack and 0.09 ns of hold slack at the slow and fast corners with a 5% derate. Since then the search starts on a rising start only. With that logic, logic_bench passed all 24 cases (the held-start case added) and logic_reset gave 0 unknown outputs in `signoff sim`, and `tclsh scripts/logic_flow.tcl` gave 0 violations, 6.69 ns of setup slack and 0.09 ns of hold slack, all run by hand.

Every row of both configurations, with its margin and the run that made it, is in the datasheet (doc/datasheet.md).

The offset bench (extracted first integrator, eight mismatch samples a corner) gives after_mv on every die, with the code chosen by the trim search on the model. offset_trimmed is at most 0.179 mV at tt, 0.186 mV at ss_hot and 0.185 mV at ff_cold, so the worst die (ss_hot sample 8) leaves 0.114 mV of the 0.3 mV limit. offset_range is at most 0.176 mV (tt, 125 C, 1.98 V, sample 8), a margin of 1.32 mV. The offset before trim reaches 4.01 mV (ff_cold sample 4). The crossings beyond the sign-off corners are in doc/crossings.md (run on the schematic first integrator). Rows that are missed, and parts not built yet, are listed with their best figures in signoff/pending, which `make test` prints at its end.

## Run time

The whole sign-off integrates by trapezoids with trtol 1, which the comparator needs, and solves with KLU (doc/notes/integration-method.md, doc/notes/solver-klu.md). The offset decks, which hold no comparator, leave trtol at 7 and set reltol 1e-4 for the trim runs and 2e-4 for the trimmed window (doc/notes/offset-windows.md). The noise deck goes back to the sparse solver, as ngspice runs no noise analysis under KLU. Every offset and dc run starts from an operating point of its own deck (doc/notes/offset-start.md).

That CI ran on a machine about 3.7 times slower than the one of the CI of 4d6e110 with eight runs side by side (doc/notes/ci-cpu-budget.md). It took 537.8 CPU-minutes and 5077 s of wall time on 8 cores, far over the budget of 150, and signoff/pending keeps the row open. The offset bench took 366.6 CPU-minutes of ngspice over its 56 points (94.4 in the CI of 4d6e110), the dc bench 106.7 over its 4 corners (33.3 there), the sndr bench 1.6 of ngspice, and the trim logic's flow took about 5 CPU-minutes when run alone. The longest single run was dc run 2 at ff_cold, 1504 s. A cycle of the first integrator stage at tt cost about 9.4 s (run 1, reltol 1e-4) and 8.6 s (run 2, 2e-4), and a cycle of the modulator 5.5 s at tt and 5.7 s at ff_cold, each with its operating point and eight runs side by side. The offset and dc benches did the same transistor work as in the CI of 4d6e110, and what this CI added (the model's block runs, the sndr bench, the trim search's testbench, reset test and flow, and two planted faults) took about 13 CPU-minutes here, so on the earlier machine the sign-off would take about 150 CPU-minutes, still without margin.

## Commands

The main job simulates the modulator at the typical corner with 0.3 V differential in, after trimming it, and prints the 256-cycle triangular average of the bitstream (mean_y) and its error against the input:

    make run

The tests run the measurement scripts' own tests and then the whole sign-off of both configurations, and print what is still open:

    make test

Both install the Debian packages they need where they are missing, netlist the schematics, draw the first integrator and extract it first. CI runs `make test` through `.ci/run` with an empty HOME.

Outside CI, `make logic` runs the trim search's testbench and reset test, `make logic-flow` its OpenROAD flow, `make plots` the bench runs and plots of the datasheet, and `make crossings` the crossings.

The project needs `signoff`, the sign-off tool of this workplace, which runs every bench over the corners and mismatch samples and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf cells as drawn xschem schematics and their symbols, netlisted into build/netlist (the regular arrays trim_array and ref_ladder are typed out by scripts/cells) |
| spice/ | hand-written levels above them: integrator1, integrator2, modulator and the MIM unit bank |
| layout/ | the Magic script of the first integrator and the script of its picture |
| benches/ | ngspice decks of the sign-off benches, with shared bench sources and DC paths in benches/include |
| scripts/ | Tcl measurement procs, the post scripts of the decks, the command benches (offset, dc, sndr, the model's block runs, the trim search and its testbench, reset test and flow), the script that takes the plotted columns out of bench data, the gnuplot scripts of the datasheet's plots (scripts/plots) and the generators of the two regular arrays (scripts/cells) |
| model/ | the real-number SystemVerilog model of the modulator |
| rtl/ | the successive-approximation trim search |
| tests/ | tests of the scripts (tests/run.tcl), the trim search's testbench and reset test (tests/logic), their cases (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (the modulator, the drawn first integrator), the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run by `make crossings` outside CI |
| doc/ | the datasheet, the model and trim-search notes, the design review table and design notes |

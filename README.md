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

The first integrator is drawn (layout/integrator1.tcl) and passes DRC in KLayout and Magic and LVS in netgen. Cs1's top plates are joined to each other through one switch in phase 1 rather than reset to VREFMID, so the input's common mode puts no charge on the summing nodes, and the layout is drawn as p/n mirror images so that the two top-plate nets carry equal parasitics (doc/notes/layout-common-mode-balance.md, doc/notes/top-plate-join-switch.md). Every bench that includes the first integrator (settle, startup, supply, and the offset, offset_cm and dc command benches) simulates Magic's extraction with capacitance only, each transistor's fingers merged into one device (scripts/merge_extracted.tcl). The loop and noise benches build the first integrator from its schematic pieces with the extracted wiring lumped beside them (benches/include/int1_wiring.spice). signoff labels every row "met on the schematic", because the other blocks of each bench are not drawn; the column below says what each bench simulates.

The figures are from the sign-off in CI (.ci/run in a fresh clone of 84b30d2 beside the shared folder), where the modulator's configuration ended SIGNOFF PASS and the first integrator's SIGNOFF OPEN (settle_extracted, pending with a tool reason), with all four planted faults caught and 209 script tests passed. Limits are the specification's; the project's own rows are in signoff/dsm2.toml.

| row | limit | tt | ss_hot | ss_cold | ff_cold | first integrator |
|---|---|---|---|---|---|---|
| settle_diff (ns, worst full step) | at most 200 | 146.8 | 195.5 | 174.5 | 114.7 | extracted |
| settle_cm (ns) | at most 200 | 130.7 | 180.0 | 185.1 | 107.8 | extracted |
| pm_int1 (deg) | at least 55 | 65.7 | 65.1 | 64.4 | 65.9 | schematic pieces, lumped wiring |
| pm_int2 (deg) | at least 55 | 67.6 | 67.3 | 66.7 | 67.4 | (not in the bench) |
| startup (cycles) | at most 20 | 14 | 15 | 16 | 14 | extracted |
| offset_trimmed (mV, worst of 8 dice) | at most 0.3 | 0.228 | 0.213 | | 0.225 | extracted |
| offset_range (mV, worst of 32 points) | at most 1.5 | 0.218 | | | | extracted |
| dc_typical, dc_corners (% FS) | at most 1 | 0.157 | 0.109 | 0.121 | 0.170 | extracted |
| model_agreement (% FS, model against transistors) | at most 0.3 | 0.0241 | 0.0362 | 0.0121 | 0.0121 | extracted |
| supply_typical (uA) | at most 500 | 358.7 | | | | extracted |
| noise_inband (uVrms, stretch, estimate) | at most 25 | 28.0 | 30.6 | 24.8 | 25.7 | schematic pieces, lumped wiring |
| sndr_model (dB, stretch, model) | at least 85 | 76.47 | 75.56 | 77.16 | 77.14 | model |

The project's rows on the input common mode, the model and the settling at the ends of x1's swing, all met:

| row | limit | tt | ss_hot | ss_cold | ff_cold | first integrator |
|---|---|---|---|---|---|---|
| offset_cm02_shift, offset_cm04_shift (uV, nominal die) | -25 to 25 | -0.98, 0.03 | -0.49, -1.43 | 0.12, 0.33 | -3.71, 5.54 | extracted |
| sum_cm02_shift, sum_cm04_shift (mV) | -5 to 5 | 2.74, -2.53 | 2.43, -2.21 | 2.44, -2.23 | 3.14, -2.87 | extracted |
| top_plate_imbalance, summing_imbalance, trim_bus_imbalance (fF) | at most 0.3 | 0.062, 0.011, 0.001 | | | | extraction |
| settle_top (ns, step to +0.83 V) | at most 200 | 146.4 | 194.1 | 151.6 | 114.1 | extracted |
| settle_bottom (ns, step to -0.83 V) | at most 200 | 146.8 | 195.5 | 152.2 | 114.7 | extracted |
| model_state_x1, model_state_x2 (%) | at most 2 | 0.041, 0.042 | 0.023, 0.080 | 0.019, 0.078 | 0.049, 0.081 | model against extracted |
| model_comparator (decisions) | 0 | 0 | 0 | 0 | 0 | model against extracted |
| trim_bit_weights (%, nominal die) | at most 3 | 1.23 | 1.03 | 1.11 | 1.59 | extracted |

The settle bench measures three full steps of x1, to the top, the centre and the bottom of its swing, each in a phase 2 held until x1 has stopped, against x1's final value. settle_diff is the worst of them. At ss_hot it leaves 4.5 ns, the least margin of any row, on the step to the bottom of the swing. OTA1's cascodes and sinks were resized and their biases moved so that both cascodes stay 60 mV or more in saturation with x1 at +-0.85 V at 1.62 V and 125 C (doc/notes/ota1-cascode-headroom.md). OTA1's low-frequency gain is 66.6 to 67.8 dB over the corners (the model's block runs in the sndr bench), which the offset fit takes as a leak.

The dc error is taken against the bench's 0.6 V source, so the ladder's own load on the reference counts (doc/notes/dc-error-reference.md); the figure against vref inside the macro is printed beside it as error_internal_pct_fs. The trim search's rows are met at one corner each: logic_bench 0 failures over 24 cases, logic_reset 0 unknown outputs, and the routed logic has 0 violations, 6.69 ns of setup slack and 0.09 ns of hold slack at the slow and fast corners with a 5% derate.

Every row of both configurations, with its margin and the run that made it, is in the datasheet (doc/datasheet.md).

The offset bench (extracted first integrator, eight mismatch samples a corner) gives after_mv on every die. Every point of a die runs the same 27 C trim run and takes the same code from the trim search on the real-number model of its process corner (doc/notes/one-code-a-die.md). offset_trimmed is at most 0.228 mV at tt, 0.213 mV at ss_hot and 0.225 mV at ff_cold, so the worst die (tt sample 8) leaves 0.072 mV of the 0.3 mV limit. offset_range is at most 0.218 mV (tt, 125 C, 1.98 V, sample 1), a margin of 1.28 mV. The offset before trim reaches 5.43 mV (ff_cold sample 7), about 2.5 mV rms over each corner's eight dice, and the codes run from -7 to +14. The crossings beyond the sign-off corners are in doc/crossings.md. Rows that are missed, and parts not built yet, are listed with their best figures in signoff/pending, which `make test` prints at its end.

## Run time

The sign-off's budget is a count: at most 4,200 simulated clock cycles of the first integrator stage and of the modulator, which .ci/run reads from the run folders (scripts/cycle_count.tcl) and prints beside the CPU time and wall time, failing past the budget. doc/notes/ci-cpu-budget.md says where the cycles go.

| CI of 84b30d2 | figure |
|---|---|
| simulated cycles | 4170 simulated cycles (offset 2,464, dc 1,140, offset_cm 260, startup 140, settle 88 and 44 under the planted fault, supply 30, sndr 4) |
| CPU time | 361.8 CPU-minutes |
| wall time | 3489 s on 8 cores |
| offset bench | 210.2 minutes of ngspice over its 56 points, about 4.1 s a cycle of the first integrator stage at tt and 4.2 s at ff_cold, eight runs side by side |
| dc bench | 88.1 minutes of ngspice over its 4 corners |
| longest single run | dc run 2 at ff_cold, 264 modulator cycles in 1328 s (about 5.0 s a cycle) |

The CIs of b0b5b38 and 34d0a73, with the same circuit and figures, took 320.0 and 344.0 CPU-minutes (3225 and 3258 s), the first with `make crossings` running beside it. The CI of 12781b5 took 167.1 CPU-minutes and 1561 s for the same 4,170 cycles, so the machine ran about twice as slow for these runs.

The whole sign-off integrates by trapezoids with trtol 1, which the comparator needs, and solves with KLU (doc/notes/integration-method.md, doc/notes/solver-klu.md). The offset decks, which hold no comparator, leave trtol at 7 and set reltol 1e-4 for the trim runs and 2e-4 for the trimmed window (doc/notes/offset-windows.md). The noise deck goes back to the sparse solver, as ngspice runs no noise analysis under KLU. Every offset and dc run starts from an operating point of its own deck (doc/notes/offset-start.md).

The CPU time depends on the machine: the same kind of sign-off took 537.8 CPU-minutes in the CI of f05e756 on a machine about 3.7 times slower, which is why the budget is counted in cycles.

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

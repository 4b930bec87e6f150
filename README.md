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

The figures are from the sign-off in CI (.ci/run in a fresh clone of 4d6e110 beside the shared folder). Limits are the specification's; the project's own rows (phase generator, comparator, wrong decisions) are in signoff/dsm2.toml.

| row | limit | tt | ss_hot | ss_cold | ff_cold | first integrator |
|---|---|---|---|---|---|---|
| settle_diff (ns) | at most 200 | 140.3 | 184.7 | 170.3 | 109.9 | extracted |
| settle_cm (ns) | at most 200 | 91.3 | 146.8 | 163.7 | 56.1 | extracted |
| pm_int1 (deg) | at least 55 | 67.7 | 66.8 | 66.3 | 68.3 | schematic pieces, lumped wiring |
| pm_int2 (deg) | at least 55 | 70.7 | 70.1 | 69.7 | 71.1 | (not in the bench) |
| startup (cycles) | at most 20 | 14 | 15 | 16 | 14 | extracted |
| dc_typical, dc_corners (% FS) | at most 1 | 0.0113 | 0.0482 | 0.0191 | 0.0072 | extracted |
| dc_wrong_decisions | 0 | 0 | 0 | 0 | 0 | extracted |
| supply_typical (uA) | at most 500 | 357.2 | | | | extracted |
| noise_inband (uVrms, stretch, estimate) | at most 25 | 30.3 | 32.8 | 26.9 | 28.0 | schematic pieces, lumped wiring |

Every row of both configurations, with its margin and the run that made it, is in the datasheet (doc/datasheet.md).

The offset bench (extracted first integrator, eight mismatch samples a corner) gives after_mv on every die. offset_trimmed is at most 0.179 mV at tt, 0.200 mV at ss_hot and 0.185 mV at ff_cold, so the worst die (ss_hot sample 8) leaves 0.100 mV of the 0.3 mV limit. offset_range is at most 0.176 mV (tt, 125 C, 1.98 V, sample 8), a margin of 1.32 mV. The offset before trim reaches 4.01 mV (ff_cold sample 4). The crossings beyond the sign-off corners are in doc/crossings.md (run on the schematic first integrator). Rows that are missed, and parts not built yet, are listed with their best figures in signoff/pending, which `make test` prints at its end.

## Run time

The whole sign-off integrates by trapezoids with trtol 1, which the comparator needs, and solves with KLU (doc/notes/integration-method.md, doc/notes/solver-klu.md). The offset decks, which hold no comparator, leave trtol at 7 and set reltol 1e-4 for the trim runs and 2e-4 for the trimmed window (doc/notes/offset-windows.md). The noise deck goes back to the sparse solver, as ngspice runs no noise analysis under KLU. Every offset and dc run starts from an operating point of its own deck (doc/notes/offset-start.md).

From the ngspice times of the CI of 4d6e110, 8 runs at a time on 8 cores, each including its operating point: a cycle of the first integrator stage costs about 2.2 s at tt and 2.25 s at the ff_cold process (27 C, 1.8 V, reltol 1e-4), and about 1.7 s at reltol 2e-4; a cycle of the modulator costs 1.77 s at tt and 1.89 s at ff_cold (dc run 2, default reltol, 10 ns largest step).

That CI took 145.0 CPU-minutes and 1423 s of wall time on 8 cores. The same benches took 139.8 (353fc18), 142.5 (78a7709) and 160.8 CPU-minutes (2eaa12f, whose code is that of 4d6e110, with the offset bench at 105.8 against 94.4), each run alone in a fresh clone on this machine, so the 150 CPU-minutes are not met with margin; signoff/pending keeps the row open. The offset bench took 94.4 CPU-minutes of ngspice over its 56 points and the dc bench 33.3 over its 4 corners, and the longest single run was dc run 2 at ff_cold, 498 s.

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
| scripts/ | Tcl measurement procs, the post scripts of the decks, the command benches (offset, dc, sndr, the model's block runs, the trim search and its testbench, reset test and flow), the plot script and the generators of the two regular arrays (scripts/cells) |
| model/ | the real-number SystemVerilog model of the modulator |
| rtl/ | the successive-approximation trim search |
| tests/ | tests of the scripts (tests/run.tcl), the trim search's testbench and reset test (tests/logic), their cases (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (the modulator, the drawn first integrator), the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run by `make crossings` outside CI |
| doc/ | the datasheet, the model and trim-search notes, the design review table and design notes |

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

The first integrator is drawn (layout/integrator1.tcl) and passes DRC in KLayout and Magic and LVS in netgen. Every plain deck that includes it (settle, startup, supply) simulates Magic's extraction with capacitance only, each transistor's fingers merged into one device (scripts/merge_extracted.tcl). The offset and dc command benches still simulate its schematic, which has no wiring loads, and the loop and noise benches its schematic pieces with the extracted wiring lumped beside them (signoff/pending says why). signoff labels every row "met on the schematic", because the other blocks of each bench are not drawn; the column below says what each bench simulates.

The figures are from the sign-off in CI (.ci/run in a fresh clone of c5798c9 beside the shared folder). Limits are the specification's; the project's own rows (phase generator, comparator, wrong decisions) are in signoff/dsm2.toml.

| row | limit | tt | ss_hot | ss_cold | ff_cold | first integrator |
|---|---|---|---|---|---|---|
| settle_diff (ns) | at most 200 | 141.1 | 185.5 | 170.8 | 110.4 | extracted |
| settle_cm (ns) | at most 200 | 91.2 | 147.5 | 164.8 | 53.2 | extracted |
| pm_int1 (deg) | at least 55 | 67.8 | 67.0 | 66.5 | 68.5 | schematic pieces, lumped wiring |
| pm_int2 (deg) | at least 55 | 70.7 | 70.1 | 69.7 | 71.1 | (not in the bench) |
| startup (cycles) | at most 20 | 14 | 15 | 16 | 14 | extracted |
| dc_typical, dc_corners (% FS) | at most 1 | 0.0099 | 0.0226 | 0.0056 | 0.0206 | schematic |
| dc_wrong_decisions | 0 | 0 | 0 | 0 | 0 | schematic |
| supply_typical (uA) | at most 500 | 357.1 | | | | extracted |
| noise_inband (uVrms, stretch, estimate) | at most 25 | 30.3 | 32.7 | 26.9 | 27.9 | schematic pieces, lumped wiring |

The offset bench (schematic, eight mismatch samples a corner) gives after_mv on every die. offset_trimmed is at most 0.170 mV at tt, 0.143 mV at ss_hot and 0.200 mV at ff_cold, so the worst die (ff_cold sample 8) leaves 0.100 mV of the 0.3 mV limit. offset_range is at most 0.406 mV (tt, 125 C, 1.62 V, sample 5), a margin of 1.09 mV. The offset before trim reaches 4.24 mV (ss_hot sample 1). The crossings beyond the sign-off corners are in doc/crossings.md. Rows that are missed, and parts not built yet, are listed with their best figures in signoff/pending, which `make test` prints at its end.

## Run time

The whole sign-off simulates with gear integration and trtol 1, which the comparator needs (doc/notes/integration-method.md). The offset decks, which hold no comparator, leave trtol at 7 and set reltol 1e-4 for the trim runs and 5e-4 for the trimmed window. A cycle of the modulator costs about 2.2 s at tt and 2.5 s at ff_cold in the dc bench (10 ns largest step), and about 4 s at tt with the extracted first integrator in the supply bench (2 ns). A cycle of the first integrator stage costs about 2.1 s at tt at reltol 1e-4.

The CI of c5798c9 took 173.6 CPU-minutes and 1713 s of wall time on 8 cores. The offset bench took 109 CPU-minutes of ngspice over its 56 points and the dc bench 40 over its 4 corners, and the longest single run was dc run 2 at ff_cold, 682 s. That is more than the 150 CPU-minutes that a 2-core machine needs, which signoff/pending keeps open.

## Commands

The main job simulates the modulator at the typical corner with 0.3 V differential in, after trimming it, and prints the 256-cycle triangular average of the bitstream (mean_y) and its error against the input:

    make run

The tests run the measurement scripts' own tests and then the whole sign-off of both configurations, and print what is still open:

    make test

Both install the Debian packages they need where they are missing, netlist the schematics, draw the first integrator and extract it first. CI runs `make test` through `.ci/run` with an empty HOME.

The project needs `signoff`, the sign-off tool of this workplace, which runs every bench over the corners and mismatch samples and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols, netlisted into build/netlist |
| spice/ | hand-written levels above them: integrator1, integrator2, modulator and the MIM unit bank |
| layout/ | the Magic script of the first integrator and the script of its picture |
| benches/ | ngspice decks of the sign-off benches, with shared bench sources and DC paths in benches/include |
| scripts/ | Tcl measurement procs, the post scripts of the decks and the offset and dc command benches |
| tests/ | tests of the measurement scripts (tests/run.tcl) and the planted faults (tests/faults) |
| signoff/ | the sign-off configurations (the modulator, the drawn first integrator), the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run by `make crossings` outside CI |
| doc/ | the design review table and design notes |

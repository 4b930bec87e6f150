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

The first integrator is drawn (layout/integrator1.tcl) and passes DRC in KLayout and Magic and LVS in netgen. Every bench that is a plain deck and includes it (settle, startup, supply) simulates Magic's extraction with capacitance only, each transistor's fingers merged into one device (scripts/merge_extracted.tcl). The offset and dc command benches still simulate its schematic, which has no wiring loads, and the loop and noise benches its schematic pieces with the extracted wiring lumped beside them (signoff/pending says why). Limits are the specification's; the project's own rows (phase generator, comparator, wrong decisions) are in signoff/dsm2.toml.

Figures of single runs, `signoff sim signoff/dsm2.toml BENCH --corner CORNER`, one bench a run:

| row | limit | tt | ss_hot | ss_cold | ff_cold | view |
|---|---|---|---|---|---|---|
| settle_diff (ns) | at most 200 | 141.1 | 185.6 | 170.9 | 110.2 | extracted |
| settle_cm (ns) | at most 200 | 91.2 | 147.7 | 164.6 | 53.4 | extracted |
| pm_int1 (deg) | at least 55 | 67.8 | 67.0 | 66.5 | | schematic, lumped wiring |
| startup (cycles) | at most 20 | | | 15 | | extracted |
| supply_typical (uA) | at most 500 | 357.1 | | | | extracted |
| dc_typical, dc_corners (% FS) | at most 1 | | | | | schematic |
| noise_inband (uVrms, stretch) | at most 25 | 31.3 | | | | schematic, estimate |

The offset bench on the schematic gave after_mv on all 24 dice of offset_trimmed (worst 0.164 mV, margin 0.136 mV) and all 32 points of offset_range (worst 0.782 mV at 125 C and 1.62 V, margin 0.718 mV), with every bit weight within 1.8% of nominal (doc/notes/offset-windows.md). The crossings beyond the sign-off corners are in doc/crossings.md. Rows that are missed, and parts not built yet, are listed with their best figures in signoff/pending, which `make test` prints at its end.

## Run time

The whole sign-off simulates with gear integration and trtol 1, which the comparator needs (doc/notes/integration-method.md). A cycle of the modulator costs about 4 s at tt and 4.6 s at ff_cold with the extracted first integrator (supply bench, 2 ns largest step), and a cycle of the first integrator stage at reltol 1e-4 about 2.1 s at tt (offset bench). The offset bench runs a 27 C trim run of 49 cycles and a trimmed run of 24 at each of its 24 trim points, and a short trim run of 15 cycles and a trimmed run of 24 at each of its 32 range points. The dc bench runs a 15-cycle trim run and 264 cycles of the modulator at each corner.

CI prints its CPU-minutes and wall time on its last lines. The last CI run is recorded below.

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

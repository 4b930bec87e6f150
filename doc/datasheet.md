# pepsigma datasheet

pepsigma is a second-order, single-bit, switched-capacitor delta-sigma modulator with a 6-bit offset trim, delivered as a hard macro on SKY130 for the telemetry ADC of a power-management chip. It converts a differential input of up to +-0.6 V into a 2 MHz bitstream, whose triangular average over 256 cycles is the input to within 1% of full scale. Its main figure is the input offset after a production trim at 27 C. The loop is the Boser-Wooley arrangement of two delaying integrators with a1 = a2 = 0.5, so the noise transfer is (1 - z^-1)^2. Both integrators use fully differential folded-cascode OTAs with lvt PMOS input pairs and switched-capacitor common-mode feedback, and a StrongARM comparator quantizes the second integrator's output. The trim search runs outside the macro in a small logic block (rtl/trim_sar.sv) that reads dout and drives the trim pins.

## Block diagram

```
            vref ──► ref_ladder ──► VREFMID, TRIMP, TRIMN, VCMO
           ibias ──► bias_gen   ──► OTA biases
   phi1, phi2, y ──► phase_gen  ──► delayed phases, DAC and trim selects, dout
    trim5..trim0 ──────┘             │
 vinp ─┐   ┌───────────────────────┐ │ ┌───────────────────────┐
       ├──►│ integrator1           ├─┼►│ integrator2           ├──► x2 ──► strongarm ──► y
 vinn ─┘   │ Cs1, Ci1, OTA1, CMFB, │ x1│ Cs2, Cr2, Ci2, OTA2,  │
           │ 6-bit trim array      │   │ CMFB                  │
           └──────────▲────────────┘   └──────────▲────────────┘
                      └─────── DAC: y VREF ────────┘
```

The first integrator is drawn in Magic and is the only drawn block. Its layout is drawn as p/n mirror images, and Cs1's two top plates are joined by one switch in phase 1, so that the input's common mode puts no charge on the summing nodes. Cs1 (48 units a side), Ci1 (96 units) and the 31 trim units a side are all made from one 3.1 um MIM unit of 21.1 fF, so the trim step follows Cs1 over the capacitor corners.

![Layout of the first integrator](integrator1_layout.png)

![OTA1, folded cascode with lvt PMOS inputs](ota_folded1_schematic.png)

## Pins

These are the ports of the `modulator` subcircuit (spice/modulator.spice).

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of every block |
| VSS | ground | 0 V | ground, also the DAC's low level |
| vinp, vinn | analog input | 0 to 0.6 V each, common mode 0.3 V | differential input, sampled onto Cs1 (about 1 pF a side) in phase 1 |
| vref | analog input | 0.6 V | reference, the DAC's high level and the top of the poly string that makes VREFMID, TRIMP and TRIMN |
| ibias | analog input | 10 uA into the pin | bias current, taken by a diode-connected NMOS to VSS and mirrored to both OTAs |
| phi1 | digital input | CMOS | phase 1 (sampling), the comparator decides on its rising edge |
| phi2 | digital input | CMOS | phase 2 (integration), dout is updated after its rising edge |
| trim5 | digital input | CMOS, static | sign of the trim code, high for a negative code |
| trim4..trim0 | digital input | CMOS, static | magnitude of the trim code, trim4 the most significant bit |
| dout | digital output | CMOS | bitstream, high when the comparator found x2 positive |

dout is y passed through a latch that is open in phase 2 and closed in phase 1, so it changes once a cycle shortly after phi2 rises and is stable through the next phase 1. The trim logic and any decimator should sample it on the rising edge of phi1. A high dout stands for +VREF, so the average of dout taken as +-1 and multiplied by vref is the differential input plus the input-referred offset.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V | |
| temperature | -40 | 27 | 125 | C | |
| clock (phi1 and phi2) | | 2 | | MHz | two non-overlapping phases |
| gap between the phases | 20 | | | ns | each phase is at most 230 ns wide |
| phase edges | | 2 | | ns | simulated through 100 Ohm |
| vref | | 0.6 | | V | simulated from 100 Ohm, draws about 20 uA |
| ibias | | 10 | | uA | simulated with 10 MOhm and 1 pF across the source |
| input common mode | 0.2 | 0.3 | 0.4 | V | |
| differential input | -0.6 | | 0.6 | V | full scale, 1% FS = 6 mV |
| input source resistance | | 1 | | kOhm | as simulated |

The sign-off corners are the following, with mismatch added where a row asks for it:

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 125 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

At half scale (0.3 V, the input of the dc rows) x1 peaks at about 0.83 V and x2 at 0.64 V differential, inside the OTAs' linear ranges, which are smallest at ss_hot: 1.05 V differential for OTA1 and 1.08 V for OTA2, where the input needs 2 mV more than at zero output (the model's block runs in CI). OTA1's cascodes keep 60 mV or more of saturation with x1 at +-0.85 V at every corner, in an operating-point sweep of OTA1 alone (doc/notes/ota1-cascode-headroom.md). Above 0.7 of full scale the integrators can clip softly. No transistor bench drives the input beyond half scale.

## Operation

Every switched capacitor is switched at its bottom plate. The phase generator makes delayed copies of phi1 and phi2 (p1d and p2d, 3 to 8 ns late) so that the top plates open before the bottom plates.

| phase | first integrator | second integrator | comparator and output |
|---|---|---|---|
| phi1 | Cs1 samples vinp and vinn with its two top plates joined to each other, the trim units' top plates go to VREFMID, Ci1 holds x1 | Cs2 samples x1, both plates of Cr2 go to VREFMID, Ci2 holds x2 | the StrongARM decides the sign of x2 on the rising edge, and its SR latch holds y |
| phi2 | the bottom plates of Cs1 move to vref or VSS as y selects, and its top plates join the summing nodes, so x1 integrates a1 (u - y VREF) plus the trim charge | Cs2's bottom plates are shorted across the pair and Cr2 takes the DAC level, so x2 integrates a2 (x1 - y VREF) | the dout latch is open and takes y |

Both OTAs hold their outputs at VCMO = VDD/2 through their CMFB, and both take VREFMID (0.3 V) as input common mode. The DAC levels (vref and VSS) have the input's mid-point, so the shared input and DAC capacitor carries no common-mode charge.

## Trim

The trim array injects charge at the first integrator's summing nodes in phase 2. All 31 units a side switch their top plates at every code, to VREFMID in phase 1 and to the summing nodes in phase 2, and a selected unit moves its bottom plate from VREFMID to TRIMP on one side and TRIMN on the other, with the sign choosing which. TRIMP and TRIMN are VREF/32 apart, so one step is Cu VREF/32 over Cs1, about 0.39 mV at the input at every corner, and the range is about +-12.2 mV. The offset of a die at code c is its code-0 offset plus c steps, and the code is sign and magnitude from -31 to +31.

The code is found once at 27 C and 1.8 V with both inputs held at 0.3 V, and must be stored by the chip. We find it in two stages:

1. A trim run at 27 C fits the drift of x1 over short windows at code 0, +31 and -31, which gives the die's offset at code 0, the step and both ends of the range. The offset bench runs the same trim run at every point of a die and the dc bench at every corner. Both then run the search below in Icarus on the real-number model of the process corner's block runs at 27 C and 1.8 V, with that run's offset and step and nominal bit weights, and apply the code it settles on, so every point of a die takes one code. The weight of every bit is measured on the nominal die at each corner (offset_cm bench).
2. On silicon the successive-approximation search (rtl/trim_sar.sv, described in the note *Trim search*) finds the code from dout alone. It runs on the modulator's clock and raises `done` after exactly 57,806 cycles (28.9 ms at 2 MHz).

| port of trim_sar | direction | function |
|---|---|---|
| clk | input | modulator clock, one edge a cycle |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a search on its rising edge while the block is idle |
| dout | input | the modulator's bitstream |
| trim[5:0] | output | to trim5..trim0, trim[5] high for a negative code |
| busy | output | high during the search |
| done | output | high once the search has ended, trim then holds the code found |

The search makes seven decisions. Each applies a code, waits 64 cycles, counts dout over 8192 cycles with triangular weights (1 up to 4096 and back to 1), and then takes one cycle to resolve the count and one to decide.

| decision | code under test | rule |
|---|---|---|
| 1 | 0 | the sign is negative when the count is above half, as a positive offset makes dout mostly high |
| 2 to 6 | the kept magnitude plus bit 4, 3, 2, 1, then 0 | a bit is kept while the residual keeps the sign found in decision 1 |
| 7 | c + 1, one step beyond the kept magnitude c (31 stays 31) | c + 1 replaces c only when its residual is smaller, and a tie keeps c |

The seventh decision is needed because the five magnitude decisions truncate and can leave up to a whole step. After it the residual is at most half a step plus the small error of one count.

## Results

The table gives each row of the sign-off configurations at each corner, with the specification's limit (the project's own for the phase generator, the comparator and the modulator's wrong decisions), the margin at the worst corner, what the first integrator is simulated as, and the run that made the figure. Offset figures are the worst of eight mismatch samples at each point. A blank cell is a corner at which the row is not run.

| row | limit | tt | ss_hot | ss_cold | ff_cold | worst margin | first integrator | run |
|---|---|---|---|---|---|---|---|---|
| dc_typical (% FS) | at most 1 | 0.1575 |  |  |  | 0.8425 | extracted | CI |
| dc_corners (% FS) | at most 1 | 0.1575 | 0.1090 | 0.1211 | 0.1696 | 0.8304 | extracted | CI |
| dc_wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 | extracted | CI |
| model_agreement (% FS) | at most 0.3 | 0.0241 | 0.0362 | 0.0121 | 0.0121 | 0.2638 | model against extracted | CI |
| model_state_x1 (%) | at most 2 | 0.041 | 0.023 | 0.019 | 0.049 | 1.951 | model against extracted | CI |
| model_state_x2 (%) | at most 2 | 0.042 | 0.080 | 0.078 | 0.081 | 1.919 | model against extracted | CI |
| model_comparator (decisions) | 0 | 0 | 0 | 0 | 0 | 0 | model against extracted | CI |
| settle_diff (ns), worst full step | at most 200 | 146.8 | 195.5 | 174.5 | 114.7 | 4.5 | extracted | CI |
| settle_cm (ns) | at most 200 | 130.7 | 180.0 | 185.1 | 107.8 | 14.9 | extracted | CI |
| settle_top (ns) | at most 200 | 146.4 | 194.1 | 151.6 | 114.1 | 5.9 | extracted | CI |
| settle_bottom (ns) | at most 200 | 146.8 | 195.5 | 152.2 | 114.7 | 4.5 | extracted | CI |
| settle_extracted (ns), integrator1 configuration | at most 200 | 146.8 | 195.5 | 174.5 | 114.7 | 4.5 | extracted | pending (tool), the settle bench of the integrator1 configuration in CI |
| pm_int1 (deg) | at least 55 | 65.7 | 65.1 | 64.4 | 65.9 | 9.4 | schematic pieces, extracted wiring lumped | CI |
| pm_int2 (deg) | at least 55 | 67.6 | 67.3 | 66.7 | 67.4 | 11.7 | not in the bench | CI |
| startup (cycles) | at most 20 | 14 | 15 | 16 | 14 | 4 | extracted | CI |
| offset_trimmed (mV), worst of 8 dice | at most 0.3 | 0.228 | 0.213 |  | 0.225 | 0.072 | extracted | CI |
| offset_untrimmed (mV), stretch, worst of 8 dice | at most 12 | 5.34 | 5.28 |  | 5.43 | 6.57 | extracted | CI |
| offset_range (mV), 27 C trim, -40 and 125 C, 1.62 and 1.98 V, worst of 32 | at most 1.5 | 0.218 |  |  |  | 1.282 | extracted | CI |
| offset_cm02_shift (uV), nominal die | -25 to 25 | -0.98 | -0.49 | 0.12 | -3.71 | 21.29 | extracted | CI |
| offset_cm04_shift (uV), nominal die | -25 to 25 | 0.03 | -1.43 | 0.33 | 5.54 | 19.46 | extracted | CI |
| sum_cm02_shift (mV) | -5 to 5 | 2.74 | 2.43 | 2.44 | 3.14 | 1.86 | extracted | CI |
| sum_cm04_shift (mV) | -5 to 5 | -2.53 | -2.21 | -2.23 | -2.87 | 2.13 | extracted | CI |
| trim_bit_weights (%), nominal die | at most 3 | 1.23 | 1.03 | 1.11 | 1.59 | 1.41 | extracted | CI |
| trim_step (%), nominal die | -2 to 2 | 1.22 | 1.17 | 1.17 | 1.29 | 0.71 | extracted | CI |
| trim_range_pos (mV) | at least 12 | 12.22 | 12.21 | 12.21 | 12.20 | 0.20 | extracted | CI |
| trim_range_neg (mV) | at least 12 | 12.21 | 12.22 | 12.21 | 12.23 | 0.21 | extracted | CI |
| top_plate_imbalance (fF) | at most 0.3 | 0.062 | 0.062 | 0.062 | 0.062 | 0.238 | extraction | CI |
| summing_imbalance (fF) | at most 0.3 | 0.011 | 0.011 | 0.011 | 0.011 | 0.289 | extraction | CI |
| trim_bus_imbalance (fF) | at most 0.3 | 0.001 | 0.001 | 0.001 | 0.001 | 0.299 | extraction | CI |
| supply_typical (uA) | at most 500 | 358.7 |  |  |  | 141.3 | extracted | CI |
| noise_inband (uVrms), stretch, estimate | at most 25 | 28.0 | 30.6 | 24.8 | 25.7 | missed by 5.6 | schematic pieces, extracted wiring lumped | CI, pending |
| sndr_model (dB), stretch | at least 85 | 76.47 | 75.56 | 77.16 | 77.14 | missed by 9.44 | model | CI, pending |
| logic_bench (failures) | 0 | 0 |  |  |  | 0 | model and RTL | CI |
| logic_reset (unknown outputs) | 0 | 0 |  |  |  | 0 | RTL | CI |
| logic_route (violations) | 0 | 0 |  |  |  | 0 | routed logic | CI |
| logic_setup (ns, slow and fast) | at least 0 | 6.69 |  |  |  | 6.69 | routed logic | CI |
| logic_hold (ns, slow and fast) | at least 0 | 0.09 |  |  |  | 0.09 | routed logic | CI |
| phase_delay_p1_fall (ns) | 3 to 8 | 5.17 | 6.72 | 6.46 | 4.01 | 1.01 | not in the bench | CI |
| phase_delay_p1_rise (ns) | 3 to 8 | 4.83 | 6.22 | 6.01 | 3.70 | 0.70 | not in the bench | CI |
| phase_delay_p2_fall (ns) | 3 to 8 | 4.96 | 6.39 | 6.11 | 3.87 | 0.87 | not in the bench | CI |
| phase_delay_p2_rise (ns) | 3 to 8 | 4.72 | 6.07 | 5.82 | 3.63 | 0.63 | not in the bench | CI |
| phase_gap_p1d_p2 (ns) | at least 5 | 16.7 | 15.2 | 15.3 | 17.8 | 10.2 | not in the bench | CI |
| phase_gap_p2d_p1 (ns) | at least 5 | 16.9 | 15.5 | 15.6 | 17.9 | 10.5 | not in the bench | CI |
| phase_edge_p1d (ns) | at most 1 | 0.38 | 0.54 | 0.45 | 0.29 | 0.46 | not in the bench | CI |
| phase_edge_p2d (ns) | at most 1 | 0.33 | 0.47 | 0.38 | 0.26 | 0.53 | not in the bench | CI |
| comparator_wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 | not in the bench | CI |
| comparator_offset (mV), nominal die | -30 to 30 | 0.0 | 0.0 | 0.0 | 0.0 | 30.0 | not in the bench | CI |
| comparator_offset_mismatch (mV), 8 dice | -30 to 30 | -4.0 to 13.5 |  |  |  | 16.5 | not in the bench | CI |
| comparator_hysteresis (mV) | -2 to 2 | 1 | 1 | 1 | 1 | 1 | not in the bench | CI |
| comparator_kickback (mV) | at most 20 | 10.66 | 9.02 | 9.55 | 12.73 | 7.27 | not in the bench | CI |

Every figure comes from the sign-off in CI of commit 84b30d2 (.ci/run in a fresh clone beside the shared folder), which ended SIGNOFF PASS for the modulator's configuration and SIGNOFF OPEN for the first integrator's, whose row is pending with a tool reason. The dc rows take the error against the bench's 0.6 V source, so the ladder's own load on the reference counts; the figure against vref inside the macro is printed beside it by the bench (error_internal_pct_fs, 0.0234% FS at tt). The model's one-step rows step the model once from each transistor state of the dc run's 256 averaged cycles, and the model's comparator is checked on the transistor's x2 at each decision.

signoff labels every row "met on the schematic", because the blocks other than the first integrator have no layout. "extracted" means that the first integrator is Magic's extraction (capacitance only, fingers merged) and every other block is its schematic with estimated wire loads. The noise figure is an estimate from .noise and kT/C, as ngspice has no periodic noise analysis. offset_trimmed is not run at ss_cold, whose process is trimmed at ss_hot's 27 C point. The pending rows, with their reasons, are in signoff/pending.

## Plots

The plots are made by `make plots`, which runs the two benches below once outside CI. scripts/plot.tcl takes the plotted columns out of each bench's data, and gnuplot draws them with the scripts in scripts/plots. All four were drawn that way by `make plots` on the circuit of commit b0b5b38, whose settle figures at ss_hot (195.5 ns for the worst full step and 180.0 ns for the common mode) and pm_int1 at tt (65.7 deg) are those of its CI.

The first integrator's settling at its slowest corner comes from `signoff sim signoff/dsm2.toml settle --corner ss_hot` on the extracted first integrator, the bench and corner of the worst settle_diff figure. The waveform shows the idle cycle, the three measured full steps of 0.6 V (to +0.83 V, from +0.3 to -0.3 V and to -0.83 V), each in a phase 2 held through the next slot, and the cycles that bring x1 to each step's start. The second plot shows how far x1 is from its final value during the phase 2 of the step to -0.83 V, the slowest, against the 0.6 mV band (0.1% of a full step).

![x1 after full steps, extracted first integrator, ss_hot](settle_worst.png)

![Settling error of the full step to -0.83 V, extracted first integrator, ss_hot](settle_error_worst.png)

OTA1's loop gain in the first integrator comes from `signoff sim signoff/dsm2.toml loop_int1 --corner tt`, with the first integrator built from its schematic pieces and the extracted wiring lumped beside them. The loop gain keeps the feedforward path through Ci1. At tt phase 1 (holding) has the larger feedback factor and the higher crossover, and it sets pm_int1. Below about 10 kHz both curves follow the bench's own DC path, which holds the operating point and is open at the frequencies of interest.

![OTA1 loop gain, tt](loop_gain_int1.png)

![OTA1 loop phase, tt](loop_phase_int1.png)

The model's output spectrum is not plotted yet, as the sndr bench does not write its spectrum to its run folder. The 100-sample offset sweep, which would give the offset histogram, has not been run.

# Offset against the input common mode

The offset_cm bench runs the first integrator stage (modulator_run's stage deck, the loop's alternating bit, shorted inputs) on the nominal die at each corner's own temperature and supply. After code 0 and every trim bit alone at an input common mode of 0.3 V, it holds code 0 for 4 cycles at 0.3 V, at 0.2 V and at 0.4 V. The input sources move in phase 2 of a settle cycle, with 2 ns edges, while the inputs are not sampled. The rows hold the offset at 0.2 and 0.4 V to within 25 uV of the same run's 0.3 V window, and the summing nodes' common mode ((sp + sn)/2, averaged from 430 to 470 ns of each cycle, late in phase 2) to within 5 mV of its level at 0.3 V.

## Results at tt

| circuit | offset at 0.3 V (uV) | offset shift at 0.2 / 0.4 V (uV) | summing-node shift at 0.2 / 0.4 V (mV) | fit residual, common-mode windows (uV) |
|---|---|---|---|---|
| extraction of commit 30131fd, top plates reset to VREFMID | -42.8 | -844.6 / +844.6 | +51.7 / -51.8 | 48.2 |
| schematic with Cs1's top plates joined in phase 1 | 20.7 | -1.6 / -3.8 | -0.04 / -0.13 | 4.5 |

Both are `signoff sim signoff/dsm2.toml offset_cm --corner tt`, the second with `--schematic` in a copy of the project with the joined-plate change applied to spice/integrator1.spice. The bit weights, step and ranges of the same runs meet their rows (worst bit 1.6% and 0.8% off, step 1.3% and 1.0% above vref/1536). The schematic run is the one after the deck writer was mended to start the hand-written first integrator's CMFB at its balance; before that its CMFB plates started near 0.05 V, and the shifts read +1.0 and +2.6 uV.

On the extraction at the other corners (`signoff sim signoff/dsm2.toml offset_cm --corner ss_hot,ss_cold,ff_cold`) the offset moved -733.5 and +733.4 uV at ss_hot, -735.3 and +736.3 uV at ss_cold and -968.3 and +977.1 uV at ff_cold, and the summing nodes 50.8 to 52.6 mV either way. The trim rows were met at every corner, the worst bit at ff_cold (bit 0 at 1.025 steps, 2.5% against 3%).

The joined-plate schematic at every corner (`--corner tt,ss_hot,ss_cold,ff_cold --schematic`) met every row: offset shifts from -3.8 to +7.4 uV (ff_cold worst), summing-node shifts within 0.22 mV, worst bit 2.4% (bit 0 at ss_hot). At ss_hot the code-0 window right after the 8 settle cycles still moves, with a fit residual of 35 uV against 2 to 10 uV for the other code windows, and that is what puts bit 0 at 1.024 steps. Starting Cs1's joined top plates at VREFMID did not change it (29 uV). The extraction at ss_hot shows no such thing (1.2 uV).

## Results on the drawn joined plates

The layout with the joined top plates and mirrored routes (doc/notes/layout-common-mode-balance.md) meets every row of the bench at every corner. The figures below are from the CI of 12781b5, whose plates are joined by one switch (doc/notes/top-plate-join-switch.md), on the finger-merged extraction, nominal die.

| corner | offset shift at 0.2 / 0.4 V (uV) | summing-node shift at 0.2 / 0.4 V (mV) | worst bit (%) | step (% above nominal) |
|---|---|---|---|---|
| tt | -1.08 / -0.80 | +2.75 / -2.53 | 1.17 | 1.22 |
| ss_hot | +0.58 / -0.74 | +2.42 / -2.21 | 1.08 | 1.17 |
| ss_cold | -1.33 / -0.43 | +2.43 / -2.20 | 1.11 | 1.18 |
| ff_cold | -1.24 / +0.41 | +3.15 / -2.86 | 1.55 | 1.30 |

With the two series switches that joined the plates at first, the same bench (`signoff sim signoff/dsm2.toml offset_cm` at each corner, commit 0e30667) read offset shifts of -12.6 to +11.4 uV, within the rows, with the same summing-node shifts. The floating node between the two switches carried charge that followed the input's common mode, and the single switch took that out as well.

The summing nodes still move about 2.5 mV for 0.1 V at the input on the extraction, against 0.1 mV on the schematic. The joined plates carry no common-mode charge, but each Cs1 bottom plate couples about 24.6 fF of wiring straight to its summing node, and the bottom plates swing between the input and the DAC levels, so that charge follows the input's common mode. The trim units' resets take it out at the rate they hold the summing nodes, which leaves the 2.5 mV. It is equal on both sides, so the offset does not follow it.

## Cause and fix

With the top plates reset to VREFMID in phase 1, Cs1 takes the input's common mode as charge and puts it on the summing nodes in phase 2, so they move about 52 mV for 0.1 V at the input. The extraction couples sp and sn unequally to the switched top-plate nets, and the offset then moves about 16 uV a millivolt of summing-node common mode. The same die's offset at 0.2 V and 0.4 V was -887 and +802 uV in separate runs against -41 uV at 0.3 V, shifts of -846 and +843 uV, which the bench reproduces within 2 uV.

Joining the top plates to each other in phase 1 leaves no common-mode charge on Cs1, and on the schematic the summing nodes stay within 0.14 mV. The layout was then redrawn with the joined plates (results above).

## Bench details

- The common-mode windows are fitted apart from the code windows and take the code windows' leak. With the reset plates the reference charge moves with the summing nodes, and a leak fitted from the common-mode windows alone read 0.011 instead of 0.0002, which moved the offset at 0.3 V by 480 uV.
- The windows are 4 cycles, an even count, so that with y alternating a reference charge that differs between windows does not bias the window's offset.
- The input edge couples into the summing nodes through the extracted wiring. Placed in the last cycle of the window before, it moved that window's offset by about 28 uV, so the edge is now in the first settle cycle, which is not measured.
- On the extraction the summing nodes went 0.57 of their remaining way each cycle after a 0.1 V step, so the 0.2 V level settles 6 cycles and the 0.4 V level, a 0.2 V step, 7.
- With the joined plates code 0 read -3.4 uV in the first window and +20.7 uV in the reference window 30 cycles later (schematic, tt), so the 0.3 V reference window comes right before the other two and not at the start of the run.

# Input common mode turned into offset by the top-plate wiring

## Design

Cs1's top plates are joined to each other in phase 1 through one transmission gate instead of being reset to VREFMID. Cs1 then takes no common-mode charge from the input, and the trim units, whose top plates still reset to VREFMID at every code, hold the summing nodes' common mode.

With the plates joined, what is left of the input common mode is set by the wiring. By charge conservation on the island of tsp and tsn, the joined plates sit in phase 1 at

    T = s + (vin_cm - 0.3 V) Cs / (Cs + Cpar)

where s is the summing nodes' level and Cpar is the capacitance of a top-plate net to every net other than its own bottom plate and the other top plate. Each side's parasitic then brings Cpar (T - s) to its summing node in phase 2, and the difference between the sides is

    (vin_cm - 0.3 V) (dCpar Cs - dCs Cpar) / (Cs + Cpar)

With Cs = 1 pF and Cpar near 136 fF, a dCpar of 0.25 fF gives about 22 uV of offset per 0.1 V of common mode, so the layout must hold dCpar to about 0.25 fF. The dCs term holds the MIM units' random mismatch, which no layout removes.

## Cause

The earlier layout was drawn with the p side on the left and the n side on the right of the array, but its wiring was not mirrored. Every half-column left the array on its left whatever its side, the units were all placed in one orientation, the top channel held six metal5 buses on separate tracks, and the bottom channel's buses ran in a fixed order. The top-plate nets therefore saw different neighbours. The largest single difference was tsn's 25.2 fF to the trim's p top-plate net against tsp's 1.7 fF to the n one. An offset bench run on that extraction, made before this change at the tt corner on the nominal die, read -887 uV, -41 uV and +802 uV at input common modes of 0.2, 0.3 and 0.4 V, where the schematic stayed under 4 uV.

## Fix

The layout script now draws the n side as the p side's mirror image about the array's centre line (layout/integrator1.tcl):

- The right half's units are placed reflected. Their top-plate exits and bottom-plate tracks are mirrored, as are the dummies' ties, the links at the array's edges and the screening lines' ties to the VSS ring.
- In the top channel each side's buses hold only its own half-columns, so the p and n buses share tracks and meet at the centre line.
- In the bottom channel the lower p units sit on the right and reach their link on the left. Every bus there has two tracks, one next to the array that collects the side's half-columns and one beyond it that passes to the link. The sides change tracks at the centre line, where one side stays on its own metal and the other crosses on a metal4 bridge. This crossing is the only part of the channels that is not mirrored. The n side takes the bridge on the top plates and the trim buses, and the p side takes it on the summing nodes, as that pairing gave the smallest differences in the extraction.
- The switch row is mirrored. The four top-plate switches of each side sit at its inner end, beyond the ends of the top channel's trim buses, which stop at their last unit or switch. Cs1's join switch straddles the centre line as two single-finger halves, each the other's mirror image, with the tsp strips on the p side and the tsn strips on the n side. Only the straps on which the halves' inner strips cross to their own side, and the 1 um by which tsp's metal4 riser is the longer, are not mirrored.
- The summing nodes and outputs rise into the bottom channel at mirrored points near the centre, and reach their spines on the right along metal3 below the channel.
- The summing nodes' metal5 buses lie next to the trim band, with the trim top plates' buses beyond Cs1's. A trim bus's coupling to the summing node adds nothing to its bit's weight.

The layout shrank from 131,460 to 126,420 um2, mostly because the top channel now needs one track per role instead of two.

## Results

All figures are from Magic's extraction (capacitance only), read by `tclsh scripts/coupling.tcl build/magic/integrator1.spice`. The earlier layout, that of 30131fd, and the mirrored layout had a net tsj between two join switches, and their Cpar leaves out the coupling to it. The join is now one switch (doc/notes/top-plate-join-switch.md). The last three rows are the coupling bench's figures, which signoff/dsm2.toml holds to at most 0.3 fF each.

| figure (fF) | earlier layout | mirrored layout | mirrored, one join switch |
|---|---|---|---|
| Cpar of tsp | 158.7 | 136.3 | 136.6 |
| Cpar of tsn | 177.1 | 136.3 | 136.6 |
| sp to the switched top plates | 112.8 | 75.1 | 75.0 |
| sn to the switched top plates | 124.9 | 75.1 | 75.0 |
| top_plate_imbalance_ff | 18.4 | 0.06 | 0.062 |
| summing_imbalance_ff | 12.0 | 0.01 | 0.011 |
| trim_bus_imbalance_ff | 1.07 | 0.001 | 0.001 |

The top plates' fringe to their own bottom plates differs by 0.004 fF between the sides, and their couplings to the other side's bottom plates by 0.002 fF.

What is left comes mostly from the bottom channel's crossing, where the bridge's metal4 belongs to one side only. With the metal5 pairs' bridges 1.2 um wide, Cs1's top plates differed by 0.22 fF, and by 0.52 fF the other way with the p side on their bridge. At 0.5 um the difference is 0.06 fF. Spacing each metal5 pair's tracks 5.4 um apart instead of 3.4 um cut the couplings between the sides by a third or more, but lengthened the crossing and raised the summing nodes' difference to 0.14 fF, so we kept 3.4 um.

Equal coupling on both sides does not by itself keep bit 0's weight. The weight rises with the sum over both sides of each bottom-plate bus's coupling to its own side's top plates, less its coupling to the far side's. In the first mirrored layout the top-plate switches' metal4 crossed every trim bus on its way to the metal5 band, and for bit 0 that sum was 4.28 fF against 4.14 fF in the earlier layout. The offset bench read bit 0 at 1.021 steps on the nominal die at tt, against 1.016 on the earlier layout (doc/notes/offset-windows.md). With the top-plate switches moved beyond the trim buses' ends, bit 0's sum is 3.38 fF, of which 3.2 fF is the fringe of its own two units, and the same bench read 1.007 steps.

Mirroring put each pair's buses side by side in the bottom channel. The coupling between tsp and tsn rose from 4.1 to 26.2 fF, between the trim top-plate nets from 2.8 to 25.2 fF, and between sp and sn from 16.8 to 35.6 fF. In phase 2 all three load the summing nodes differentially. benches/include/int1_wiring.spice was lumped again from the new extraction in the same way as before: the coupling from each summing node to its output, and the rest of each net to ground.

## What was run

- `make layout` and `make build/extracted/integrator1_merged.spice`, then `signoff run signoff/integrator1.toml --only drc,lvs,pex`. DRC was clean in KLayout and Magic, and netgen matched that layout to the schematic with tsj. The single join switch was checked the same way (doc/notes/top-plate-join-switch.md).
- `signoff run signoff/integrator1.toml --only faults`, in which lvs catches the planted output-via fault.
- `signoff sim signoff/dsm2.toml coupling --corner tt`, for the figures above, and `tclsh tests/run.tcl`.
- `signoff sim signoff/dsm2.toml offset --corner tt --samples 0 --at temp=27 --at vdd=1.8 --out build/sim_offset`, on the extracted first integrator, for the nominal die's bit weights. It read 1.007, 1.996, 3.980, 8.094 and 15.92 steps, a step of 0.394 mV, a fit residual of 5.0 uV and a trimmed offset of 44 uV at code 0.
- `signoff sim signoff/dsm2.toml settle --corner tt --out build/sim_settle`, on the extracted first integrator. It gave settle_diff 145.3 ns and settle_cm 91.7 ns, against 140.3 and 91.3 ns in the CI of f05e756. The differential settling is about 5 ns slower, most likely from the larger coupling between the sides. The same bench at ss_hot (`--corner ss_hot --out build/sim_settle_ss_hot`) gave settle_diff 188.7 ns and settle_cm 147.5 ns, against 184.7 and 146.8 ns in that CI.

- `signoff sim signoff/dsm2.toml loop_int1 --corner tt --out build/sim_loop`, with the new lumped wiring. pm_int1 read 67.6 degrees, against 67.7 in that CI.

The offset's shift with input common mode and the summing nodes' common mode were not simulated here, nor was the noise bench with the new lumped wiring.

With the join as one switch, the layout was checked and extracted again in the same way (DRC clean in KLayout and Magic, netgen matching, the planted fault caught), and the coupling figures are the last column of the table above. The lumped wiring, taken from that extraction in the same way, came out the same to the femtofarad (156 and 157 fF from summing node to output, 276 and 281 fF on sp and sn, 605 and 602 fF on x1p and x1n), so benches/include/int1_wiring.spice was left as it was. `signoff sim signoff/dsm2.toml offset_cm --corner tt --out build/d_cm` on the new extraction read offset shifts of -1.1 and -0.8 uV at 0.2 and 0.4 V and summing-node shifts of +2.75 and -2.53 mV.

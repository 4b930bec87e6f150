# Offset from the two switches joining Cs1's top plates

## Failure

Cs1's top plates were joined in phase 1 through two transmission gates in series, xstp from tsp and xstn from tsn, meeting on a short metal1 net (tsj) at the array's centre line. The untrimmed offset grew with it. On the schematic, offset bench at tt, 27 C, the offset before trim read as follows.

| die | two switches, floating middle (mV) | one tgate_x2 between tsp and tsn (mV) |
|---|---|---|
| mismatch sample 1 | 4.26 | -1.18 |
| mismatch sample 2 | 0.06 | -0.07 |
| mismatch sample 3 | 2.14 | -0.48 |

In the last CI run with the two switches, on the extracted first integrator, the worst untrimmed die was 7.7 mV (ff_cold, sample 3), against 4.0 mV for the design before the join. That takes most of the 12 mV trim range.

## Cause

When phase 1 ends, tsj is left floating. Each switch's channel charge then splits between its own top plate and tsj in a ratio set by its threshold and its own parasitics, and the two switches see different thresholds on a mismatched die. The difference stays on Cs1 as differential charge and reaches the summing nodes in phase 2. The middle node has nowhere to return its share, so the two switches' mismatch does not cancel.

## Fix

The plates are now joined by one switch, `xstj tsp tsn p1 p1b VDD VSS tgate_x2`, and net tsj is gone. A single device between the two plates splits its channel charge evenly between them, so its threshold moves only the common mode of Cs1's top plates.

In the layout the switch straddles the centre line as two single-finger halves of 2 um, each the other's mirror image, with the tsp strips on the p side and the tsn strips on the n side. Netgen adds the halves to the schematic's 4 um device, and the merged extraction holds them as one device. The inner strips of the two halves reach their own side over two metal3 straps at different heights, and tsp's metal4 riser is 1 um longer than tsn's. These are the only parts of the switch that are not mirrored. The coupling figures stayed where they were (doc/notes/layout-common-mode-balance.md).

## What was run

- `signoff run signoff/integrator1.toml --only drc,lvs,pex`: DRC clean in KLayout and Magic, 471 devices and 57 ports matched.
- `signoff run signoff/integrator1.toml --only faults`: the planted output-via fault still applies and lvs catches it.
- `signoff sim signoff/dsm2.toml settle --corner ss_hot --out build/d_settle`, on the extracted first integrator: settle_diff 188.7 ns, settle_cm 147.4 ns and settle_top 197.6 ns, the same as with the two switches to 0.1 ns.
- `signoff sim signoff/dsm2.toml offset_cm --corner tt --out build/d_cm`, on the extracted first integrator, nominal die. The offset at 0.3 V read -50.4 uV, and it moved -1.1 and -0.8 uV at input common modes of 0.2 and 0.4 V, against -12.4 and +11.4 uV with the two switches. The summing nodes moved +2.75 and -2.53 mV, as before. The trim rows were met (worst bit 1.17%, step 1.22% above nominal).
- `signoff sim signoff/dsm2.toml offset --corner tt --samples 8 --at temp=27 --at vdd=1.8 -j 1 --out build/d_offset`, on the extracted first integrator. The offset rows were met, with the worst untrimmed die at 3.21 mV and the worst trimmed one at 0.215 mV. The offset at code 0 and after trim of each die were as follows.

| die | offset0_mv | after_mv |
|---|---|---|
| sample 1 | 1.985 | 0.040 |
| sample 2 | 0.248 | 0.152 |
| sample 3 | -2.527 | 0.176 |
| sample 4 | 2.525 | 0.215 |
| sample 5 | -1.730 | 0.164 |
| sample 6 | 0.963 | 0.204 |
| sample 7 | 3.214 | 0.046 |
| sample 8 | -1.337 | 0.160 |

The schematic's offset bench was not run again with the single switch, and the offset bench was not run at the other corners.

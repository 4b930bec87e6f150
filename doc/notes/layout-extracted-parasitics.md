# Extracted wiring of the first integrator slows its settling

The schematic carried estimated wire loads of 60 fF on each summing node and each output. The extracted layout (Magic, capacitance only) carries far more, and the settle bench shows it. All figures below are settle.settle_ns from `signoff sim signoff/integrator1.toml settle`, without mismatch.

| netlist of the first integrator | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| schematic, no wire loads | 109.9 ns | | | |
| first extracted layout | 151.5 ns | 194.1 ns | | |
| extracted layout with shortened buses and spines | 141.1 ns | 185.6 ns | 170.9 ns | 110.2 ns |

In the first extracted layout the summing node sp carried 497 fF to other nets and the output x1p 946 fF. Two parts of it could not be drawn away:

- Each MIM unit gets about 1.6 fF of fringe between its plates, which the kit's model (area only) leaves out and Magic extracts. On Ci1 this is 150 fF a side from sp to x1p. Every unit gets the same, so the ratios of Cs1, Ci1 and the trim are kept.
- The bottom plates of Ci1 and the explicit load bring most of x1p's 230 to 250 fF to VSS.

We shortened what the floorplan allowed. The top channel's buses now reach only their own side's half-columns, the OTA rows are aligned on their right ends next to the spines, and the spines of sp, sn, x1p and x1n rise into the bottom channel beside column 35 instead of beyond the array. That took sp to 424 fF and x1p to 759 fF, and the settling figures to the last row of the table.

The row holds at every corner, with 14 ns to spare at ss_hot. The explicit output load was sized with the 60 fF estimates, so the total output load is now above the plan's Co of 2.5 pF. That is where margin could be won back, once the loop benches, which build the first integrator from its pieces, see the extracted wiring too.

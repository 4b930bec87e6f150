# Delayed phases lagged past the non-overlap gap

The first phase generator made p1d and p2d with a chain of four inverters of L = 2 um, each loaded by a MOS capacitor. Its delay followed the transistors. On the phase_gen bench (schematic, signoff sim, one corner a run) the delayed phases lagged 20.0 to 22.7 ns at tt and 34.4 to 37.7 ns at ss_hot, longer than the 20 ns gap, so p1d was still high when p2 rose (gap -15.7 ns at ss_hot) and integration started about 35 ns into phase 2. The same chain gave 12.2 to 14.1 ns at ff_cold, a spread of 3 between the corners, which no single length of chain can fit into 3 to 8 ns.

## Fix

Each edge of a delayed phase now comes from a poly resistor (res_high_po_0p35) discharging a 0.1 pF MIM capacitor, so the delay follows the resistor and capacitor corners (about 1.35 times typical at ss_hot and 0.73 at ff_cold) rather than the transistors.

- A set node discharges when phi rises and a reset node when phi falls. Each recharges through a pfet within a nanosecond on the opposite edge.
- A NAND latch is set by the falling set node and reset by the falling reset node, and its two outputs are pd and pdb. Both edges of pd therefore come from a falling node crossing the same threshold, so a threshold that drifts with temperature shifts both edges alike instead of lengthening one of them.
- The latch's pull-ups are lvt pfets. A standard pfet carries 1% of the nfet's current at VDD/2 at ss, -40 C and 1.62 V, which put the threshold near 0.35 VDD and lengthened every delay there by about 2 ns. With lvt pull-ups the ss_cold delays are within 0.3 ns of ss_hot's.
- The reset resistor is 8% shorter than the set resistor, because the falling edge of pd passes one more NAND.

The select logic is unchanged in function. The trim selects take phase 2 and the sign once for all five bits (p2d_pos and p2d_neg), so each select is a two-input NAND and an inverter. dout is now a latch open in phase 2, which gives the same value as a register on the rising edge of phase 2, because the comparator's SR latch holds y from one phase 1 to the next. The cell has 154 transistors, 4 resistors and 4 capacitors, against 186 transistors before.

## Results

The phase_gen bench drives the cell from the bench's phi1 and phi2 (2 ns edges through 100 Ohm) and loads it with both integrators' switch networks, both CMFBs, the comparator and estimated wiring of 40 fF a phase net. Figures are from the schematic, `signoff sim signoff/dsm2.toml phase_gen --corner CORNER`, one run a corner.

| corner | delays (ns): p1 fall, p1 rise, p2 fall, p2 rise | gap p1d to p2 (ns) | gap p2d to p1 (ns) | fall time of p1d (ns) |
|---|---|---|---|---|
| tt | 5.11, 4.83, 4.92, 4.73 | 16.7 | 17.0 | 0.42 |
| ss_hot | 6.68, 6.22, 6.36, 6.08 | 15.3 | 15.6 | 0.58 |
| ss_cold | 6.42, 6.02, 6.05, 5.83 | 15.3 | 15.7 | 0.48 |
| ff_cold | 3.96, 3.69, 3.85, 3.61 | 17.9 | 18.0 | 0.31 |

The delays hold 0.6 ns above 3 ns at ff_cold and 1.3 ns below 8 ns at ss_hot.

The settle bench was run once with each phase generator (settle, signoff sim, one corner a run). The two runs of a row differ only in the phase generator. The schematic rows were made with an earlier version of the settle bench, and the extracted rows with the first integrator's extracted layout and the current bench.

| first integrator | corner | settle_ns, old phases | settle_ns, new phases | cm_settle_ns, old | cm_settle_ns, new |
|---|---|---|---|---|---|
| schematic | tt | 127.2 | 110.7 | 56.3 | 11.5 |
| schematic | ss_hot | 179.8 | 153.7 | 157.4 | 122.6 |
| extracted | tt | 156.2 | 141.1 | 121.9 | 91.4 |
| extracted | ss_hot | 205.5 | 185.6 | 189.3 | 147.7 |

## Run time and supply

The supply bench (30 modulator cycles at a 2 ns largest step, extracted first integrator) was run with each phase generator, two runs side by side. At ff_cold ngspice took 231 s with the new cell against 292 s with the old. At tt it took 179 s against 178 s, with 6% more Newton iterations (54883 against 51581) at a 4% lower cost each. The supply current rises by 2 uA, to 357.0 uA at tt and 362.9 uA at ff_cold. We have not traced it, and the likely source is the crowbar current of the latch NANDs while their slow inputs cross the threshold.

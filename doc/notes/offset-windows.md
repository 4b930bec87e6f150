# Offset bench windows and integration settings

The offset bench fits the x1 steps of the first integrator alone (loaded by integrator 2, with the loop's alternating bit) as d = A - B y - g x1 over a few windows of one run, and each point runs its own two runs. The precision of a window's offset is set by how well one x1 step repeats in the simulator, and the first cycles of a run are spoilt by the start-up of the reference taps and of x1's common mode. Both were measured, and the windows and settings below follow from them.

## Schedule of a point

| point | run | settings | windows (cycles) | cycles |
|---|---|---|---|---|
| every point of a die | 1, at 27 C and 1.8 V | integrator, trapezoids, reltol 1e-4, trtol 7, 10 ns | settle 8, code 0 for 3, then 1 settle and 3 at +31 and at -31 | 19 |
| every point of a die | 2, at the point | integrator, trapezoids, reltol 2e-4, trtol 7, 10 ns | settle 4 at the code, trimmed 20 | 24 |
| dc bench | 1, at 27 C and 1.8 V | as run 1 above | as run 1 above | 19 |
| dc bench | 2, at the corner | modulator, the header's trapezoids and trtol 1, default reltol, 10 ns | settle 8 at the code, averaged 256 | 264 |
| offset_cm bench, nominal die | one run at the corner | as run 1 above | settle 8, code 0 for 3, then 1 settle and 3 at each of codes 1, 2, 4, 8, 16, 31 and -31, then code 0 for 4 at input common modes of 0.3, 0.2 and 0.4 V after 3, 5 and 6 settle cycles | 65 |

Every deck simulates the extracted first integrator (Magic, capacitance only, fingers merged).
Each run starts from an operating point of its own deck, which sets both CMFBs at their balance
(doc/notes/offset-start.md).

The code is the successive-approximation search's (rtl/trim_sar.sv), run in Icarus on the real-number model with run 1's offset and step and nominal bit weights, so every point of a die takes the same code (doc/notes/one-code-a-die.md). The bench also prints nearest_code, the nearest integer to minus the code-0 offset over the step, where the step is a line through the offsets of every window against their codes. At every point the step must be within 2% of vref/1536 and both ranges at least 12 mV, or the bench withholds after_mv. The bit weights are checked on the nominal die at each corner by the offset_cm bench, each within 3% of its nominal. At a 27 C point the bench also prints predicted_mv, the offset that run 1 predicts for the chosen code. It agrees with run 2 to some tens of microvolts, which also shows that both runs drew the same mismatch.

## Trapezoids in the offset decks

The offset decks hold no comparator, so the method that the StrongARM needs is not forced on them.
The offset bench was run at tt on the nominal die with the extracted first integrator and KLU,
with only the method and reltol of its two runs changed (`signoff sim signoff/dsm2.toml offset
--corner tt --samples 0`, windows of 8 cycles for codes 0 and 1 as before):

| run 1 | run 2 | offset0 (uV) | fit residual (uV) | trimmed (uV) | ngspice s |
|---|---|---|---|---|---|
| gear, 2e-5 | gear, 2e-5 | -42.09 | 1.8 | -41.95 | 320.7 |
| trapezoids, 2e-5 | trapezoids, 2e-5 | -42.04 | 2.8 | -41.96 | 246.9 |
| gear, 1e-4 | gear, 5e-4 | -32.08 | 8.0 | -40.68 | 188.3 |
| trapezoids, 1e-4 | trapezoids, 1e-4 | -42.29 | 1.8 | -40.98 | 162.5 |
| trapezoids, 1e-4 | trapezoids, 2e-4 | -42.29 | 1.8 | -42.57 | 149.4 |

Both methods at 2e-5 agree to 0.1 uV, so that is taken as the answer. At 1e-4 gear reads the
offset 10 uV off and trapezoids 0.25 uV off, and the trimmed window under trapezoids at 2e-4 is
0.6 uV off. The bit weights under trapezoids at 1e-4 are within 0.05% of those at 2e-5. On the
schematic, the trimmed window under trapezoids at 5e-4 read 64 uV away from its prediction, so
2e-4 is the loosest setting taken. With a fit residual of about 2 uV, code 0 and code 1 no
longer need 8 cycles: every window is 3 cycles.

## Repeatability of one x1 step

Each run was 32 cycles of the first integrator alone at 27 C and 1.8 V: 14 cycles at code 0, 6 at +31, 6 at -31 and 6 at code 0 again. The four windows were fitted together from cycle 8, and the figure is the rms and the largest of the step residuals referred to the input. Seconds a cycle are wall time on a machine shared with other runs, one thread each.

| circuit | die | reltol | largest step | rms (uV) | largest (uV) | s a cycle |
|---|---|---|---|---|---|---|
| first circuit | tt, no mismatch | 1e-3 (default) | 10 ns | 24.6 | 102 | 1.50 |
| first circuit | tt, no mismatch | 5e-4 | 10 ns | 0.6 | 1.8 | 1.93 |
| first circuit | tt, no mismatch | 5e-4 | 50 ns | 3.6 | 7.4 | 2.11 |
| first circuit | tt, no mismatch | 1e-4 | 10 ns | 2.5 | 6.4 | 3.19 |
| first circuit | tt, no mismatch | 1e-4 | 25 ns | 1.4 | 3.4 | 2.99 |
| first circuit | tt sample 3 | 1e-3 with trtol 1 | 10 ns | 6.3 | 11.8 | 2.27 |
| first circuit | tt sample 3 | 7e-4 | 10 ns | 1.4 | 3.7 | 1.74 |
| first circuit | tt sample 3 | 5e-4 | 10 ns | 1.0 | 3.6 | 1.81 |
| first circuit | tt sample 3 | 5e-4 | 50 ns | 2.8 | 5.2 | 2.10 |
| first circuit | tt sample 3 | 3e-4 | 10 ns | 2.3 | 8.2 | 2.34 |
| first circuit | tt sample 3 | 1e-4 | 10 ns | 1.7 | 4.0 | 3.09 |
| current circuit | tt, no mismatch | 2e-4 | 10 ns | 12.5 | 53.6 | 1.60 |
| current circuit | tt, no mismatch | 1e-4 | 10 ns | 5.5 | 17.4 | 1.90 |
| current circuit | tt, no mismatch | 1e-4 | 5 ns | 6.4 | 18.4 | 1.88 |

The first circuit is the schematic before the switches were merged and the phase generator replaced, and the current circuit the schematic with both. The default reltol leaves single steps up to 100 uV off, which is a quarter of a trim step, and this is what withheld five dice before. Below a reltol of about 7e-4 the first circuit's steps repeat to 1 to 2 uV, and neither a shorter nor a longer largest step helps. A largest step of 50 ns was both worse and slower, because the edges, not the flat parts of a phase, set the step count.

On the current circuit most of the scatter is in the step right after a code change (17 to 54 uV) and in the +31 window, where the residuals alternate with the bit by about 7 uV. Without the three steps after a change the rms is 3.9 uV at 1e-4 and 2.4 uV at 2e-4. The taps of the reference string move with the trim load and recover over a few cycles, as at start-up, which we take to be the cause. The bench therefore runs one unmeasured cycle after each code change. In the trim runs of the eight tt dice the fit residual was 3.9 to 8.4 uV with 3-cycle windows, and bit 0 of sample 6 read 0.972 steps, close to the 3% bound. Code 0 and code 1 now get 8 cycles, which brings the error of bit 0 to about 0.8% (one sigma), while the larger bits have proportionally more room and keep 3 cycles. We kept reltol 1e-4, whose cost on the current circuit is close to that of 2e-4.

## Start-up

With every node started near its operating point, the taps of the reference string still take the first phase's charge and settle at about 0.57 a cycle (VREFMID from 310.4 mV to 299.2 mV, x1's common mode from 897.7 mV to 901.4 mV, first circuit at tt). Fitting 14 cycles at code 0 from a later first cycle gives:

| first fitted cycle | 0 | 2 | 4 | 6 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|
| fit residual (uV), current circuit | 69.4 | 27.5 | 10.2 | 4.3 | 0.9 | 0.7 | 0.6 |
| offset less its settled value (uV), current circuit | -3.4 | -5.2 | -2.2 | -0.7 | -0.1 | 0.2 | 0 |
| fit residual (uV), first circuit | 55.4 | 21.9 | 7.7 | 2.9 | 1.4 | 1.0 | 0.9 |

The residual stops falling at the eighth cycle, so the full trim run settled for 8 cycles before its first window. An offset alone is within a few microvolts after 4 cycles, so the short trim run and the trimmed window settle for 4.

That start held each CMFB at guessed levels, which at 125 C and 1.62 V left x1's common mode settling for some 15 cycles (doc/notes/offset-start.md). From the balance that an operating point gives, 4 cycles of settling before the full trim run's first window read the offset within 4 uV and every bit weight within 0.5% of 8 cycles on three dice (tt nominal, ss_hot samples 1 and 2, extracted, trapezoids). CI of 1be27d2 ran the full trim run with 4 cycles, and bit 0 of ff_cold sample 4 read 1.034 steps, past the bench's 3%, where 8 cycles had read it at 1.024 at most over the eight ff_cold dice. The full trim run settles for 8 cycles again, and a 27 C point costs 63 cycles.

On the layout of 30131fd, bit 0 weighed 1.003 to 1.024 steps over the 24 dice of the extracted first integrator (run with 8 cycles of settling, below), against 0.995 to 1.009 on the schematic. In the extraction its unit's bottom plate on the n side is coupled to the trim's top plate by about 1.1 fF more than its own 1.6 fF of fringe, and on the p side by 0.3 fF more (doc/notes/layout-trim-bus-coupling.md); which wiring carries the n side's part was not traced. The mirrored layout couples the two sides' trim buses equally (doc/notes/layout-common-mode-balance.md). The bit windows now run on the nominal die at each corner in the offset_cm bench, whose 3% bound on each bit is there to find a dead or shorted bit.

## dc bench

Run 2 of the dc bench starts x1 and x2 at zero and each CMFB near its balance. At tt the 256-cycle triangular average taken from a later first cycle of one 286-cycle run reads an error of -0.022% FS from cycle 0, between -0.009% and -0.046% FS from any even cycle up to 30, with no trend, and x2 peaks at 448 mV in the first ten cycles against 358 to 535 mV later (dc at tt, `make run`, current circuit schematic, before the settle was cut). The loop is in its steady pattern within a few cycles, so the settle is cut from 30 to 8 cycles, which also covers the reference taps.

The same run made one decision against x2 at gear's default reltol of 1e-3: at cycle 73 the comparator gave y low with x2 at +295 mV, after which x2 reached 1.1 V. Rerunning 80 cycles of the same deck with reltol 3e-4 and with 1e-4 gave no wrong decision, and x2 at cycle 73 read +371 and +374 mV. That run was under gear alone. The sign-off now sets trtol 1 beside gear, which the comparator bench showed to decide every input right, so the dc bench keeps the default reltol and prints wrong_decisions over the whole run, which its own row holds at zero (0 at every corner in CI). The offset decks hold no comparator and leave trtol at ngspice's 7. A short trim run at reltol 5e-4 read the offset at tt 1 mV off, so every trim run stays at 1e-4. The trimmed window, at one code from its start, ran at 5e-4 under gear, and now runs at 2e-4 under trapezoids (above).

## Results on the extracted first integrator

Figures from `signoff sim signoff/dsm2.toml offset` (eight samples a corner, extracted first
integrator, trapezoids, balanced start), with the full trim run still settling 8 cycles; the
figures of the sign-off itself are in the README.

| row | corner and point | dice with after_mv | worst (mV) | bit weights (steps) | fit residual of run 1 (uV) |
|---|---|---|---|---|---|
| offset_trimmed | tt, 27 C, 1.8 V | 8 of 8 | 0.180 | bit 0 1.007 to 1.023, bit 4 15.91 to 15.92 | 2.5 to 3.3 |
| offset_trimmed | ss_hot, 27 C, 1.8 V | 8 of 8 | 0.200 | bit 0 1.003 to 1.015, bit 4 15.92 to 15.93 | 1.9 to 3.8 |
| offset_trimmed | ff_cold, 27 C, 1.8 V | 8 of 8 | 0.185 | bit 0 1.015 to 1.024, bit 4 15.90 to 15.91 | 1.8 to 3.5 |
| offset_range | tt, -40 C, 1.62 V | 8 of 8 | 0.159 | | 1.3 to 2.7 |
| offset_range | tt, -40 C, 1.98 V | 8 of 8 | 0.161 | | 1.3 to 2.7 |
| offset_range | tt, 125 C, 1.62 V | 8 of 8 | 0.171 | | 1.3 to 2.7 |
| offset_range | tt, 125 C, 1.98 V | 8 of 8 | 0.176 | | 1.3 to 2.7 |

The ngspice runs of the 56 points took 95 CPU-minutes beside two dc runs, 8 runs at a time on 8
cores: about 130 s for a 27 C point (63 cycles) and 80 s for a range point (39 cycles). That was
the schedule and settings before the charge floor below, on a faster machine than the one of the
next section.

## Earlier results, schematic first integrator under gear

Figures are from the schematic (`signoff sim signoff/dsm2.toml offset`, eight samples a corner). The tt points ran before code 0 and code 1 got their 8-cycle windows, with 3-cycle windows throughout (63 cycles at 27 C), and with gear alone in the header. The ss_hot and ff_cold points ran the schedule above (73 cycles), with trtol 1 beside gear in the header, as the sign-off now sets it.

| row | corner and point | dice with after_mv | best (mV) | worst (mV) | margin to the limit (mV) |
|---|---|---|---|---|---|
| offset_trimmed | tt, 27 C, 1.8 V | 8 of 8 | 0.0002 | 0.163 | 0.137 |
| offset_trimmed | ss_hot, 27 C, 1.8 V | 8 of 8 | 0.004 | 0.164 | 0.136 |
| offset_trimmed | ff_cold, 27 C, 1.8 V | 8 of 8 | 0.003 | 0.158 | 0.142 |
| offset_range | tt, -40 C, 1.62 V | 8 of 8 | 0.004 | 0.181 | 1.319 |
| offset_range | tt, -40 C, 1.98 V | 8 of 8 | 0.007 | 0.163 | 1.337 |
| offset_range | tt, 125 C, 1.62 V | 8 of 8 | 0.006 | 0.782 | 0.718 |
| offset_range | tt, 125 C, 1.98 V | 8 of 8 | 0.003 | 0.209 | 1.291 |

The five dice that were withheld before all give after_mv now:

| die | bit 0 (steps) | after_mv (mV) |
|---|---|---|
| tt sample 3 | 1.003 | 0.072 |
| tt sample 8 | 1.001 | 0.061 |
| ss_hot sample 4 | 1.009 (bit 2 at 4.002) | 0.082 |
| ff_cold sample 1 | 1.005 (ranges 12.14 and 12.13 mV) | 0.031 |
| ff_cold sample 8 | 0.995 (ranges 12.15 and 12.15 mV) | 0.013 |

On the final schedule (ss_hot and ff_cold) every bit weight is within 1.8% of its nominal. With 3-cycle windows at tt, bit 0 of sample 6 read 0.972 steps, 2.8% off, which is why code 0 and code 1 now get 8 cycles.

## Earlier cost, schematic first integrator under gear

Wall seconds of ngspice, one thread, on the shared machine:

| run | seconds a cycle |
|---|---|
| first integrator stage, tt, 27 C, reltol 1e-4, gear | 2.6 (504 cycles of the eight 27 C points) |
| first integrator stage, tt, -40 C and 125 C, reltol 1e-4, gear | 2.7 (1248 cycles of the 32 range points) |
| first integrator stage, ss_hot and ff_cold process at 27 C, reltol 1e-4, gear and trtol 1 | 4.1 to 4.2 (584 cycles a corner) |
| first integrator stage, ff, -40 C, 1.98 V, reltol 1e-4, gear and trtol 1 | 3.5 (12 cycles) |
| modulator, tt, gear, default reltol | 1.08 (286 cycles, dc run 2) |
| modulator, tt, gear, reltol 3e-4 | 1.45 (80 cycles) |
| modulator, ff, -40 C, 1.98 V, reltol 3e-4, gear and trtol 1 | 3.3 (12 cycles) |

A 27 C point of the final schedule costs 73 cycles (190 s at tt, 300 s at ss_hot and ff_cold with trtol 1) and a range point 39 cycles (104 s at tt). The 56 points of the offset bench then take about 160 CPU-minutes (8 x 190 s, 16 x 300 s and 32 x 104 s), against a budget of about 50. Even with every window at its least (3 cycles) the bench needs about 2300 cycles, which at 2.6 s a cycle is 100 CPU-minutes, so the budget cannot be met at this cost a cycle by shorter windows alone. A cheaper cycle of the first integrator stage (fewer devices, or a looser reltol for the trimmed and range runs, whose figures need only about 10 uV) is what remains.

## Charge floor

On a machine about three times slower than the one above (a cycle of the first integrator stage at
tt took 7.6 s, one run alone), the offset bench alone would take some 280 CPU-minutes. ngspice's
truncation-error control takes the larger of reltol times a capacitor's charge and chgtol, 0.01 pC
by default. Raising that floor, so that the control stops watching charges below it, removed most
of the stage's time points (below), so most of them were spent on charges under a picocoulomb,
such as the switches' gates and junctions at each edge; Cs1 and Ci1 hold about 1 pC. Six cycles of the stage at tt
(nominal die, extracted first integrator, trapezoids, reltol 1e-4), counted in Newton iterations,
with x1's differential sample at the end of cycle 5 against reltol 2e-5 at the default floor:

| chgtol (C) | reltol | iterations | time points | x1 less the reference (uV) |
|---|---|---|---|---|
| 1e-14 (default) | 2e-5 | 19623 | 5575 | 0 |
| 1e-14 (default) | 1e-4 | 12596 | 3336 | 1.8 |
| 3e-14 | 1e-4 | 9785 | 2485 | |
| 1e-13 | 1e-4 | 8967 | 1820 | |
| 3e-13 | 1e-4 | 7005 | 1374 | -19 |
| 3e-13 | 2e-4 | 5258 | 1128 | -71 |
| 1e-12 | 1e-4 | 4363 | 983 | -24 |
| 1e-12 | 2e-4 | 3633 | 817 | 144 |
| 1e-11 | 1e-4 | 3220 | 631 | 110 |

A raised iteration limit (itl4 40) changed nothing, so the rejected points are truncation-error
rejections, not failed Newton loops. The bench's own figures on the nominal die at tt
(`signoff sim signoff/dsm2.toml offset --corner tt --samples 0`, windows as before unless said):

| run 1 | run 2 | offset0 (uV) | bit 0 (steps) | fit residual (uV) | trimmed (uV) |
|---|---|---|---|---|---|
| reltol 2e-5, default floor (reference, above) | reltol 2e-5 | -42.04 | | | -41.96 |
| 1e-4, default floor | 2e-4, default floor | -42.17 | 1.016 | 2.8 | -42.52 |
| 1e-4, chgtol 1e-13 | 2e-4, chgtol 1e-13 | -41.66 | 1.016 | 3.6 | -42.89 |
| 1e-4, chgtol 3e-13 | 1e-4, chgtol 3e-13 | -42.01 | 0.998 | 3.4 | -42.80 |
| 1e-4, chgtol 1e-12 | 1e-4, chgtol 1e-12 | -35.66 | 1.012 | 7.1 | -35.50 |
| 1e-4, chgtol 3e-13, windows of 2 cycles above bit 0 | 2e-4, chgtol 3e-13 | -41.97 | 0.998 | 3.1 | -50.94 |

A floor of 1e-12 reads the offset 6 uV off and doubles the fit residual, and reltol 2e-4 under a
raised floor reads the trimmed window 9 uV off. Both runs were then given chgtol 3e-13 at reltol
1e-4, at about 0.56 of the default floor's iterations a cycle, with code 0 and code 1 in windows of
3 cycles and the other bits in windows of 2 (the fit takes windows of two steps once the windows
together hold a step more than their unknowns).

That did not hold at the fast corner. In the CI run of 43973ff, before it was stopped, the eight
ff_cold dice at 27 C read fit residuals of 14 to 21 uV, against 1.8 to 3.5 uV at the default floor
in the CI of 4d6e110, and bit 0 from 0.940 to 1.079 steps, so five of them were withheld. tt and
ss_hot stayed at 1.1 to 4.2 uV. Run 1 of ff_cold samples 3 and 8 was run again by hand from that
run's own decks with only the floor changed:

| run 1 of ff_cold | offset0 (uV) | bit 0 (steps) | bit 1 (steps) | fit residual (uV) |
|---|---|---|---|---|
| sample 3, chgtol 3e-13 (CI) | -3209.4 | 0.940 | 1.910 | 14.0 |
| sample 3, chgtol 1e-13 | -3165.2 | 1.017 | 2.011 | 6.1 |
| sample 3, default floor | -3150.8 | 1.032 | 2.059 | 2.9 |
| sample 8, chgtol 3e-13 (CI) | 2240.0 | 1.079 | 2.090 | 16.7 |
| sample 8, chgtol 1e-13 | 2223.8 | 1.007 | 2.013 | 4.2 |
| sample 8, default floor | 2232.6 | 1.013 | 2.016 | 2.5 |

The raised floor moves the ff offset by 9 to 58 uV, and with the 2-cycle windows even the default
floor read bit 0 of sample 3 past 3%. The offset decks therefore went back to ngspice's own floor
and to windows of 3 cycles for every code, the settings under which the CI of 4d6e110 gave every
die (table at the top). The fit still takes 2-step windows, which no schedule uses now.

The same floor cannot go into the modulator decks. With chgtol 1e-13 in the header the comparator
bench at tt decided 8 of its inputs wrong and read a hysteresis of -59 mV, and with 1e-12 the dc
bench's modulator run at tt made 15 decisions against the sign of x2. The StrongARM's regeneration
moves charges of some 10 fC, which the raised floor stops watching. The dc bench's run 2 and the
deck benches keep ngspice's floor.

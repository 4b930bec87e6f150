# CI over its CPU budget on a slower machine

The sign-off must take at most 150 CPU-minutes, so that it lands on a 2-core machine within 120
minutes, and never more than 200. On the machine of the earlier CI runs the same benches took
139.8 to 160.8 CPU-minutes. The machine of this run is about three times slower, single thread:
a cycle of the first integrator stage at tt (reltol 1e-4, one run alone) took 7.6 s against
2.2 s, twelve cycles of the modulator at tt took 84 s with one other run beside it, where ten had
taken 20.7 s, and a plain Python loop of 2e7 additions took 4.7 s. At that speed the benches of the earlier CI need some 450
CPU-minutes.

## Cause

Most of the time is ngspice's device evaluation in transient runs of the first integrator stage
(the offset bench, 56 points, and the dc bench's trim runs) and of the whole modulator (the dc
bench's 4 x 264 cycles, start-up and supply). The rows fix the work: 3 process corners and 4
supply and temperature points with 8 mismatch samples each, 20 trimmed cycles a point, 256
averaged cycles a corner. The modulator decks must keep trtol 1 and ngspice's charge floor, under
which alone the StrongARM decides every input right (doc/notes/integration-method.md).

## Attempts

1. KLU in place of the sparse solver: a quarter less time on the same matrices, taken
   (doc/notes/solver-klu.md).
2. Trapezoids in place of gear with trtol 1 for the whole sign-off, a tenth less, taken; device
   bypass (bypass=1), 15% less, not taken because the offset fit's residual rose from 4 to 32 uV
   (doc/notes/solver-klu.md, doc/notes/integration-method.md).
3. Offset windows sized by the x1 step's repeatability, one settle cycle after each code change,
   and the start from each deck's own operating point: 63 cycles at a 27 C point and 39 at a
   range point (doc/notes/offset-windows.md, doc/notes/offset-start.md).
4. A charge floor of 0.3 pC in the offset decks, which hold no comparator, and windows of 2 cycles
   for the larger bits: 33 and 13 cycles of run 1, at 0.56 of the Newton iterations a cycle, with
   the nominal die's offset at tt within 1 uV of a tight reference. At ff_cold it read the offset
   9 to 58 uV off and bit 0 up to 6% off, and withheld five dice, so it was taken out again
   (doc/notes/offset-windows.md). The same floor in the modulator made the comparator decide
   wrong.
5. Integrator 2 of the offset stage replaced by its capacitor network with the summing nodes held
   at VREFMID: 15% less CPU a cycle, but x1 moved by 11 uV after five cycles, because OTA2's
   virtual ground is no longer modelled. Not taken.

## Result

The CI of f05e756, with the offset decks back at ngspice's own charge floor and the model, the
trim search and its flow added, took 537.8 CPU-minutes and 5077 s of wall time on 8 cores of this
machine. The offset bench took 366.6 CPU-minutes of ngspice against 94.4 in the CI of 4d6e110,
and the dc bench 106.7 against 33.3, for the same simulations. What was added took about
13 CPU-minutes here, so on the earlier machine the sign-off would take about 150 CPU-minutes.

Under the rows' fixed work (corners, samples, points and windows), a cheaper cycle is what remains:
a leaner phase generator (156 transistors, 100 of them in the trim selects, more than the first
integrator's 117) and a comparator that the integration can follow at ngspice's default
truncation-error control. The CPU-minutes row was kept open in signoff/pending with these figures until the budget became a count of cycles (below).

## Cycles after one code a die and the common-mode rows

The budget counts simulated clock cycles of the first integrator stage and of the modulator over the whole sign-off, at most 4,200. With every point of a die on the same 19-cycle trim run (doc/notes/one-code-a-die.md), the offset_cm bench on the nominal die at each corner and the settle bench's step to +0.83 V, the cycles go as follows.

| deck | runs | cycles a run | cycles before | cycles after |
|---|---|---|---|---|
| offset run 1 | 24 points at 27 C, 32 range points | 19 (was 39 and 15) | 1,416 | 1,064 |
| offset, the search's block run of the stage | 56 points | 1 | none | 56 |
| offset run 2 | 56 points | 24 | 1,344 | 1,344 |
| offset_cm | 4 corners, nominal die | 65 | none | 260 |
| dc run 1 | 4 corners | 19 (was 15) | 60 | 76 |
| dc, block runs of the stage (search and agreement) | 4 corners | 2 (was 1) | 4 | 8 |
| dc run 2 | 4 corners | 264 | 1,056 | 1,056 |
| sndr, block run of the stage | 4 corners | 1 | 4 | 4 |
| settle | 4 corners | 11 (was 9) | 36 | 44 |
| settle under the planted slow-phase fault | 4 corners | 11 (was 9) | 36 | 44 |
| settle in the first integrator's own configuration | 4 corners | 11 (was 9) | 36 | 44 |
| startup | 4 corners | 35 (was 40) | 160 | 140 |
| supply | tt | 30 | 30 | 30 |
| total | | | 4,182 | 4,170 |

The model's block run of the stage is one cycle of the first integrator stage, and the search now makes one at every offset point, since it runs on the whole model of the point's process. The start-up bench runs 25 cycles after the ramp instead of 30, which still shows both common modes holding for 9 cycles after the slowest start (16 cycles at ss_cold in the CI of f05e756). The loop, noise, comparator and phase-generator benches simulate no clock cycle of either circuit and are not counted. .ci/run counts the cycles from the sign-off's run folders (scripts/cycle_count.tcl) and fails past 4,200.

The offset_cm run took 155 s of ngspice at tt on the extraction of commit 30131fd and 130 to 175 s at the other corners, and 167 to 194 s on the schematic with Cs1's top plates joined, each beside one other run of ours and others' runs on the same machine, about 2 to 3 s a cycle.

## Result in cycles

The CI of 12781b5 (.ci/run in a fresh clone beside the shared folder) counted 4,170 simulated cycles from its run folders, as in the table above, and took 167.1 CPU-minutes and 1561 s of wall time on 8 cores of this machine. The offset bench took 97.4 minutes of ngspice, about 2.2 s a cycle of the stage with eight runs side by side. The CI of fa5482c, the same work before the OTA block run's zero point was nulled, took 176.9 CPU-minutes and 1651 s. The budget of CPU-minutes has become this count, which is met, so it has left signoff/pending; the attempts above stay as the record.

The settle bench's held phases (doc/notes/ota1-cascode-headroom.md) keep its 11 cycles: one idle cycle and three held slots take the place of six idle cycles, and the CI of b0b5b38 counted the same 4,170 cycles.

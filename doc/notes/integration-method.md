# Integration method for the StrongARM

The StrongARM regenerates within one time step. With ngspice's default trapezoidal method and a relative tolerance of 1e-3, Newton can settle on the wrong side of a small input, and it does so more readily after a run of decisions of one sign. The integration settings of the whole sign-off are chosen by the comparator bench.

## Comparator bench

The bench clocks the StrongARM alone with p1's 0.4 ns edge through 100 Ohm at 2 MHz. Each input comes through OTA2's 5 kOhm and carries integrator 2's 0.47 pF MIM load and 30 fF of wiring, and y carries the phase generator's 10 fF. The largest time step is 10 ns, as in the dc bench. It prints:

| figure | how it is taken |
|---|---|
| wrong_decisions | decisions against the input's sign, for +-1 mV right after +-600 mV and +-600 mV right after +-1 mV in all four pairs of signs, ten decisions at each common mode of 0.7, 0.9 and 1.1 V |
| offset_mv | mean of the thresholds of a rising and a falling ramp at 0.9 V, 1 mV a decision over +-30 mV, each threshold halfway between the last decision of one sign and the first of the other |
| hysteresis_mv | rising threshold less falling threshold |
| kickback_mv | largest excursion of x2's difference within 20 ns of a decision, from its value 1 ns before |

A ramp that starts on the wrong side of the threshold, or never crosses it, leaves offset_mv and hysteresis_mv without a value.

## Results

Nominal die, schematic, each deck run by hand with the sign-off's start-up file and header and only the `.option` line changed. Each cell gives wrong_decisions and hysteresis_mv. "none" is a ramp that started past the threshold, so the threshold lay beyond 30 mV.

| setting | tt | ss_hot | ss_cold | ff_cold | user seconds (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|---|---|---|
| trapezoidal, default tolerances | 10, none | 14, none | 9, none | 0, -55 | 2.35, 2.47, 2.82, 2.55 |
| gear | 6, -55 | 0, -55 | 10, -6 | 4, -17 | 2.60, 2.44, 2.62, 2.89 |
| gear, trtol 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 3.41, 3.64, 3.50, 3.38 |
| trapezoidal, trtol 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 3.87, 3.18, 3.42, 3.10 |
| gear, reltol 1e-4 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 4.59, 3.90, 3.95, 3.79 |

A hysteresis of 1 mV is one ramp step, the resolution. With gear alone the threshold moves up to 27 mV against the last decisions, and at tt, ss_cold and ff_cold a 1 mV input after a 600 mV input is still decided wrong. A largest step of 2 ns or 1 ns still left 6 to 11 of the first 30 decisions wrong at tt and 9 to 10 at ss_cold under either method, at 2 to 4 times the cost.

The offset is 0 at every corner once the decisions are right (the schematic is symmetric). With mismatch at tt (8 samples, gear with trtol 1) it lies between -3.5 and 13.5 mV and the hysteresis between 0 and 1 mV. Under gear alone the same dice give -12.5 to 11.5 mV with hysteresis of -55 to -28 mV. The kickback is 9.0 to 12.8 mV at every setting that decides right, largest at ff_cold.

## Cost

The bench makes 150 decisions, so one decision costs 16 to 19 ms under the default or gear and 23 to 24 ms under gear with trtol 1 (times from two runs side by side on one machine, so within about 10%). In the modulator the extra cost is larger: 10 cycles at tt took 16.7 s under the default, 23.9 s under gear and 32.6 s with trtol 1 on the first circuit.

## Setting

Gear alone does not give zero wrong decisions. Either method with trtol 1 does, at every corner, for about a third more time a decision than gear alone. The sign-off configuration sets `method=gear trtol=1`. In the whole modulator with the schematic first integrator, trtol 1 raised the cost of the supply bench (30 cycles at tt, one core) from 42 s to 74 s, which the CPU budget of the sign-off has to carry.

## Trapezoids with trtol 1

Both methods decide right with trtol 1, so the cheaper one was looked for once the first integrator
was drawn. Five benches (comparator, settle, startup, phase_gen, supply) at every corner, nominal
die, extracted first integrator, KLU, run side by side with only the method changed
(`signoff sim signoff/dsm2.toml comparator settle startup phase_gen supply --samples 0`):

| figure | gear, trtol 1 | trapezoids, trtol 1 |
|---|---|---|
| comparator wrong_decisions, every corner | 0 | 0 |
| comparator hysteresis_mv, every corner | 1 | 1 |
| comparator kickback_mv, tt / ff_cold | 10.659 / 12.749 | 10.663 / 12.726 |
| settle_ns, tt / ss_hot / ss_cold / ff_cold | 140.29 / 184.70 / 170.32 / 109.84 | 140.31 / 184.73 / 170.32 / 109.87 |
| cm_settle_ns, worst (ss_cold) | 163.76 | 163.69 |
| start_cycles, tt / ss_hot / ss_cold / ff_cold | 14 / 15 / 16 / 14 | 14 / 15 / 16 / 14 |
| idd_ua, tt | 357.18 | 357.23 |
| delay_p1_fall_ns, ss_hot | 6.693 | 6.700 |
| CPU of the five benches | 10 min 55 s | 9 min 52 s |

Ten cycles of the modulator at tt (the dc deck, extracted first integrator, KLU) took 24.5 s under
gear and 20.7 s under trapezoids, with 4905 and 3656 accepted time points.

The sign-off now sets `method=trap trtol=1 klu`. The dc bench's wrong_decisions row still watches
every decision of the modulator at every corner.

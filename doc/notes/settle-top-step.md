# Settling of the step to x1's peak

At the dc row x1 reaches 0.83 V differential, while the settle bench measured only the step from +0.3 to -0.3 V about mid-range. The bench now runs two more cycles after that step, with y held at 0 for both. Cycle 9 lifts x1 to about +0.23 V and cycle 10 steps it by a full 0.6 V to about +0.83 V. The post script measures the new step as it does the old one (0.1% of a full step, 0.6 mV, from the integration edge) and prints settle_top_ns, which its own row holds to 200 ns at every corner. The down step keeps its cycle and history, and settle_diff and settle_cm read as before.

| corner | settle_diff (ns) | settle_cm (ns) | settle_top_ns (ns) | top step's start and end (V) |
|---|---|---|---|---|
| tt | 140.3 | 91.2 | 141.0 | 0.230, 0.834 |
| ss_hot | 184.7 | 146.7 | 194.9 | 0.236, 0.837 |
| ss_cold | 170.3 | 163.7 | 149.1 | 0.232, 0.835 |
| ff_cold | 109.8 | 57.1 | 111.2 | 0.227, 0.832 |

These are `signoff sim signoff/dsm2.toml settle` at each corner, with the extracted first integrator. At ss_hot the top step leaves 5 ns of the 200 ns, against 15 ns for the down step.

## Phase-1 drop after a repeated bit

x1 falls by 10 to 16 mV during phase 1 of cycle 10, the only cycle of the bench whose y repeats the last one (12.8 mV at tt, 10.4 at ss_hot, 10.8 at ss_cold, 15.9 at ff_cold). Where y changes, x1 is kicked by about 20 mV as phi1 rises and returns within 50 ns to within 2 mV. With cycle 9's input at +0.6 V instead of +0.46 V the drop at tt was the same 12.6 mV, so it follows the repeated y and not x1's level or the input's edge. We have not traced its cause. Cycle 9 therefore aims 13 mV high (vin +0.485 V), so that the top step starts within 10 mV of +0.23 V at every corner.

No row measures the drop itself, though the dc bench's modulator runs with it. It should be traced.

## Pulse count at ss_cold

At ss_cold p2 dips about 0.18 V below ground as phase 1 falls and comes back over the 10% level some 20 ns before it rises, so it crosses that level twice a cycle. The post script takes each phase-2 pulse from the last rise before its fall, as it took the last pulse before, and picks the measured pulses by their count from the start of the file (--pulse 8 and --top-pulse 10).

## Held phases

These figures were read against x1 at the end of the 228 ns phase, which at ss_hot is still 0.4 to 0.6 mV short of the final value on the steps to the ends of the swing. The bench now runs the top step, a centre step from +0.3 to -0.3 V and a bottom step from -0.23 to -0.83 V, each in a phase 2 held through the next slot, and the post script takes x1 at the end of that phase only where it moves less than 10 uV over the last 100 ns. The top step then read 218.2 ns at ss_hot on the same extraction, and the bottom step 219.6 ns, which led to the OTA1 repair in doc/notes/ota1-cascode-headroom.md. The centre step repeats y, so its slot before aims short of +0.3 V by the phase-1 drop.

# Crossings

Beyond the four sign-off corners, each block's shortest bench was run once at the crossings that the operating ranges allow: slow and cold, fast and hot at low supply, and the passives against the transistors. The settle bench also ran at input common modes of 0.2 and 0.4 V at two of them, and the dc bench at tt. The configuration is crossings/crossings.toml and the command is `make crossings`. It is not part of CI.

The figures of the corner table come from the schematic, run before the first integrator was drawn: those runs simulated its schematic without wiring loads, which the extraction carries in the sign-off, so its settling there is 10 to 25 ns faster than on the extracted netlist at the same corner. The common-mode cases below were run again on the extracted first integrator.

## Corners

| name | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_hot_passives_low | ss | 1.62 V | 125 C | low |
| ff_cold_passives_high | ff | 1.98 V | -40 C | high |

## Results

| bench and figure | limit | ss_cold | ff_hot_low | ss_hot_passives_low | ff_cold_passives_high |
|---|---|---|---|---|---|
| settle_ns | at most 200 | 147.4 | 114.5 | 120.9 | 108.7 |
| cm_settle_ns | at most 200 | 151.0 | 75.5 | 105.5 | 65.6 |
| loop_int1 pm_deg | at least 55 | 66.5 | 69.1 | 69.0 | 66.6 |
| loop_int1 cm_pm_deg | at least 45 | 72.5 | 77.4 | 73.5 | 77.1 |
| loop_int2 pm_deg | at least 55 | 69.7 | 71.5 | 71.5 | 69.8 |
| loop_int2 cm_pm_deg | at least 45 | 77.7 | 75.1 | 74.0 | 76.1 |
| startup start_cycles | at most 20 | 15 | 14 | 14 | 13 |
| comparator wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator kickback_mv | at most 20 | 9.5 | 11.3 | 11.3 | 10.2 |
| phase_gen delays (ns) | 3 to 8 | 5.8 to 6.4 | 3.7 to 4.3 | 3.6 to 4.3 | 6.2 to 6.5 |
| phase_gen gaps (ns) | at least 5 | 15.3 | 17.7 | 17.6 | 15.3 |
| supply idd_ua | at most 500 at tt | 351.9 | 364.2 | 350.7 | 357.6 |

The loop benches carry the drawn wiring of the first integrator lumped from its extraction.

## Input common mode

The common-mode cases were run again on the drawn first integrator with Cs1's top plates joined in phase 1 (commit 0e30667): the finger-merged extraction of its layout, every other block its schematic, under the sign-off's trapezoids with trtol 1 and KLU. Each is `signoff sim crossings/crossings.toml BENCH --corner CORNER`, run once outside CI.

| corner | input common mode | settle_ns | cm_settle_ns | settle_top_ns |
|---|---|---|---|---|
| ss_cold | 0.2 V | 173.4 | 164.8 | 152.2 |
| ss_cold | 0.4 V | 173.4 | 164.9 | 152.1 |
| ff_hot_low | 0.2 V | 158.4 | 81.1 | 174.3 |
| ff_hot_low | 0.4 V | 158.5 | 82.3 | 174.5 |

The input common mode no longer moves the settling, as the summing nodes stay put. At ff_hot_low the extracted first integrator settles with a time constant of about 20 ns in the last 100 ns of the phase, where the schematic without wiring loads took 114 to 116 ns in the earlier crossings. The same bench on the schematic at ff_hot_low with 0.2 V gave no figure, because the top step started 12.9 mV above its +0.23 V (the post script allows 10 mV), which the bench's input for cycle 9 sets for the extraction.

The dc bench at tt ran its 19-cycle trim run, the search on the model and 264 modulator cycles with each input common mode, on the same extraction:

| input common mode | error_pct_fs (limit 1) | error_internal_pct_fs | wrong_decisions | code | agree_pct_fs | state_x1_pct, state_x2_pct |
|---|---|---|---|---|---|---|
| 0.2 V | 0.1454 | 0.0360 | 0 | 0 | 0.0241 | 0.048, 0.048 |
| 0.4 V | 0.1575 | 0.0228 | 0 | 0 | 0.0000 | 0.033, 0.047 |

The offset's own shift with the input common mode is a row of the sign-off (offset_cm bench, every corner), so it is not repeated here.

No block stopped working or missed a row at these crossings, so no case became a new row. At ff_hot_low the first integrator's output common mode sits 1.0 mV above VCMO at the step (cm_start_mv), held there by the CMFB's charge injection, as at ff_cold.

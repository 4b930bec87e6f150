# Crossings

Beyond the four sign-off corners, each block's shortest bench was run once at the crossings that the operating ranges allow: slow and cold, fast and hot at low supply, and the passives against the transistors. The settle bench also ran at input common modes of 0.2 and 0.4 V at two of them, and the dc bench at tt. The configuration is crossings/crossings.toml and the command is `make crossings`. It is not part of CI.

Every figure below is from `make crossings` on the circuit of commit b0b5b38, run once outside CI: the finger-merged extraction of the first integrator, every other block its schematic, under the sign-off's trapezoids with trtol 1 and KLU. The loop benches carry the drawn wiring of the first integrator lumped from its extraction.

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
| settle_ns, worst full step | at most 200 | 174.5 | 164.7 | 164.0 | 138.6 |
| settle_top_ns, settle_bottom_ns | at most 200 | 151.6, 152.2 | 164.0, 164.7 | 162.4, 164.0 | 138.2, 138.6 |
| cm_settle_ns | at most 200 | 185.1 | 146.2 | 165.1 | 118.3 |
| loop_int1 pm_deg | at least 55 | 64.4 | 66.7 | 66.8 | 64.3 |
| loop_int1 cm_pm_deg | at least 45 | 69.5 | 78.1 | 75.7 | 77.4 |
| loop_int2 pm_deg | at least 55 | 66.7 | 68.0 | 68.0 | 66.8 |
| loop_int2 cm_pm_deg | at least 45 | 72.6 | 73.2 | 71.9 | 73.7 |
| startup start_cycles | at most 20 | 16 | 15 | 15 | 15 |
| comparator wrong_decisions | 0 | 0 | 0 | 0 | 0 |
| comparator kickback_mv | at most 20 | 9.6 | 11.3 | 11.3 | 10.2 |
| phase_gen delays (ns) | 3 to 8 | 5.8 to 6.5 | 3.7 to 4.3 | 3.6 to 4.4 | 6.2 to 6.5 |
| phase_gen gaps (ns) | at least 5 | 15.3 | 17.7 | 17.6 | 15.3 |
| supply idd_ua | at most 500 at tt | 346.0 | 369.6 | 355.9 | 365.1 |

## Input common mode

The settle bench ran at input common modes of 0.2 and 0.4 V at two of the crossings.

| corner | input common mode | settle_ns | cm_settle_ns | settle_top_ns | settle_bottom_ns |
|---|---|---|---|---|---|
| ss_cold | 0.2 V | 174.4 | 184.8 | 151.6 | 152.2 |
| ss_cold | 0.4 V | 174.5 | 185.4 | 151.5 | 152.2 |
| ff_hot_low | 0.2 V | 164.6 | 145.5 | 163.9 | 164.6 |
| ff_hot_low | 0.4 V | 164.7 | 145.5 | 164.1 | 164.7 |

The input common mode does not move the settling, as the summing nodes stay put. At ff_hot_low the steps to the ends of x1's swing are the slowest, 7 to 8 ns behind the centre step (156.9 ns).

The dc bench at tt ran its 19-cycle trim run, the search on the model and 264 modulator cycles with each input common mode:

| input common mode | error_pct_fs (limit 1) | error_internal_pct_fs | wrong_decisions | code | agree_pct_fs | state_x1_pct, state_x2_pct |
|---|---|---|---|---|---|---|
| 0.2 V | 0.1575 | 0.0240 | 0 | 0 | 0.0000 | 0.055, 0.043 |
| 0.4 V | 0.1575 | 0.0228 | 0 | 0 | 0.0121 | 0.038, 0.042 |

The offset's own shift with the input common mode is a row of the sign-off (offset_cm bench, every corner), so it is not repeated here.

No block stopped working or missed a row at these crossings, so no case became a new row. At ff_hot_low the first integrator's output common mode sits 5.2 mV above VCMO at the measured steps (cm_start_mv), against 4.2 mV at ff_cold in the sign-off and 1.5 to 2.1 mV at the other corners. The start-up row holds it within 10 mV of VCMO, and it reads 15 cycles there.

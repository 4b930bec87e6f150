# Crossings

Beyond the four sign-off corners, each block's shortest bench was run once at the crossings that the operating ranges allow: slow and cold, fast and hot at low supply, and the passives against the transistors. The settle bench also ran at input common modes of 0.2 and 0.4 V at two of them, and the dc bench at tt. The configuration is crossings/crossings.toml and the command is `make crossings`. It is not part of CI.

Every figure comes from the schematic. The crossings configuration gives the first integrator no layout, so these runs simulate its schematic without wiring loads, which the extraction carries in the sign-off. Its settling is therefore 10 to 25 ns faster here than on the extracted netlist at the same corner.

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

| corner | input common mode | settle_ns | cm_settle_ns |
|---|---|---|---|
| ss_cold | 0.2 V | 147.4 | 150.8 |
| ss_cold | 0.4 V | 147.3 | 151.1 |
| ff_hot_low | 0.2 V | 113.9 | 74.2 |
| ff_hot_low | 0.4 V | 115.9 | 76.8 |

The dc bench at tt ran 15 trim cycles and 264 modulator cycles with each input common mode, long enough for the summing nodes to reach their new common mode:

| input common mode | error_pct_fs (limit 1) | wrong_decisions | code |
|---|---|---|---|
| 0.2 V | 0.0015 | 0 | 0 |
| 0.4 V | 0.0092 | 0 | 0 |

No block stopped working or missed a row at these crossings, so no case became a new row. At ff_hot_low the first integrator's output common mode sits 1.0 mV above VCMO at the step (cm_start_mv), held there by the CMFB's charge injection, as at ff_cold.

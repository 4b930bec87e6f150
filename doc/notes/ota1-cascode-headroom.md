# OTA1 cascodes out of saturation at the ends of x1's swing

## Failure

At ss_hot the full steps that end near the top and the bottom of x1's swing missed the 200 ns settling row, and the settle bench reported them as met. The post script placed the 0.6 mV band around x1's value at the end of the 228 ns phase, while x1 was still 0.4 to 0.6 mV short of its final value there, so the slow tail read as settled. The bench now holds the phase 2 of each measured step through the next slot and fails where x1 still moves more than 10 uV over the last 100 ns (doc/notes/settle-top-step.md). On the extracted first integrator of 12781b5 it then read as follows (`signoff sim signoff/dsm2.toml settle --corner C` at commit 03cfe71).

| corner | top step, +0.23 to +0.83 V (ns) | centre step, +0.3 to -0.3 V (ns) | bottom step, -0.23 to -0.83 V (ns) |
|---|---|---|---|
| tt | 146.3 | 143.1 | 146.2 |
| ss_hot | 218.2 | 193.1 | 219.6 |
| ss_cold | 156.1 | 176.4 | 156.1 |
| ff_cold | 114.1 | 111.5 | 114.3 |

## Cause

With x1 at +0.85 V at ss_hot, x1p sits near 1.24 V and the PMOS cascode's source (topp) at 1.34 V, so MPCP has about 0.1 V across it against a saturation voltage of 0.13 V. On the other side the NMOS cascode has 0.1 V above a folding node at 0.30 V. Both cascodes leave saturation and the folding node takes part of the signal current. Between 200 and 260 ns into the phase the error decays with 38.0 ns at the top and 38.5 ns at the bottom, against 27.7 ns for the centre step (the ss_hot run of the table above).

The cascode biases put the room in the wrong place. vbpc came from a narrow diode (1.6/1 at 10 uA), about 19 times the cascodes' current density, whose Vsg rises against theirs with temperature, so the PMOS sources got 0.28 V at ss_hot against the 0.16 V they need, and 0.20 V at ss_cold. The vbnc diode (0.8/1) did the same to the sinks, which sat at 0.30 V against 0.14 V needed. At 1.62 V and 125 C the two devices of each side need 0.26 to 0.28 V together, and x1's swing leaves 0.38 V.

## Attempts

Each was tried with OTA1 alone in an operating-point sweep, its differential output held from -1.1 to +1.1 V by a servo (a scratch deck, not kept), and with the settle deck of 03cfe71 on the extraction of 12781b5 with OTA1's and the biases' sizes edited in that netlist.

1. The cascode bias diodes alone, MPCB 3.2/1 and MNCB 1.6/1 on the old sizes. At x1 = +-0.85 V and ss_hot the cascodes kept 78 and 85 mV instead of -17 and -29 mV, but the diodes' temperature slope stayed: the PMOS sources kept 13 mV at ss_cold, and OTA1's gain at ss_hot fell from 70.8 to 60.8 dB.
2. The sources, sinks and their replicas at L = 2 um with the same widths. They gained 21 and 20 mV of room for 0.9 dB of gain, not enough alone. With the diodes moved as well (MPCB 2.4 to 4.8 um, MNCB 1.2 to 2.4 um) the gain at ss_hot was 54 to 67 dB, and the mildest pair (2.4 and 1.2 um) gave a worst step of 195.4 ns at 66.9 dB. With the PMOS cascodes doubled and the sinks at L = 2 um and 1.33 times wider, the worst step read 198.5 ns, as the folding node's lower resistance takes signal current.
3. Cascodes and sinks widened, sinks at L = 3 um and twice as wide, with the whole 100 uA share still under the CMFB. On the drawn and extracted layout the worst step at ss_hot read 195.7 ns, but cmctrl's gate load doubled, the refresh took a smaller part of a common-mode error each cycle, and the startup bench at ss_cold read 19 cycles against 16 (limit 20).

## Fix

- The PMOS cascodes are twice as wide (720/1.5), which takes their saturation voltage to 0.10 V at ss_hot, and their replica in bias_gen follows at L = 1.5 um (90/1.5).
- The folding sinks run at 4.5 um/uA at L = 3 um instead of 2.25, with the vbn replica at the same density. The CMFB's share is 50 uA (225/3 a side, cmctrl's old gate load) and the fixed share on vbn 82.2 uA. The 2.2 uA over 80 carry the tail's excess over its replica, whose Vsd is about 0.6 V lower, so cmctrl balances between 0.4 mV below and 1.0 mV above vbn over the corners (the operating-point sweep).
- MPCB is 3.2/1 and MNCB 1.4/1. The PMOS sources keep 38 to 70 mV and the sinks 73 to 95 mV above saturation over the corners. With x1 at +-0.85 V at ss_hot the PMOS cascode keeps 60 mV and the NMOS cascode 69 mV, where they had -17 and -29 mV, and the error of every full step decays with 26 to 27 ns between 200 and 260 ns.
- OTA2 shares the biases, so its sinks and PMOS cascodes follow the same densities (MPCP 60/1, MSF 58.25/3, MSC 33.75/3). MSF's 0.44 uA over 12.5 take most of its tail's excess: OTA2's cmctrl sits 1.1 to 2.1 mV above vbn over the corners, against 4.1 to 4.9 mV with MSF at 56.25 um (the same sweep with OTA2's sizes).

The price is OTA1's low-frequency gain: 67.0 dB at ss_hot and 66.5 to 67.8 dB at the other corners, against 70.8 dB. The offset fit takes the leak as a term shared by a run's windows (design review R3), so the offset measurement does not rest on the gain. OTA1 draws the same 260 uA.

## What was run

On the drawn and extracted first integrator of this change:

- `signoff run signoff/integrator1.toml --only drc,lvs,pex`: DRC clean in KLayout and Magic, netgen matching.
- `signoff sim signoff/dsm2.toml settle --corner C` at each corner:

| corner | top step (ns) | centre step (ns) | bottom step (ns) | settle_cm (ns) |
|---|---|---|---|---|
| tt | 146.4 | 144.4 | 146.8 | 130.7 |
| ss_hot | 194.1 | 193.8 | 195.5 | 180.0 |
| ss_cold | 151.6 | 174.5 | 152.2 | 185.1 |
| ff_cold | 114.1 | 112.0 | 114.7 | 107.8 |

- `signoff sim signoff/dsm2.toml startup --corner ss_cold`: 16 cycles.
- `signoff sim signoff/dsm2.toml loop_int1 loop_int2 --corner C` at each corner (schematic pieces, lumped wiring): pm_int1 64.4 to 65.9 deg, pm_int2 66.7 to 67.6 deg.
- `signoff sim signoff/dsm2.toml supply --corner tt`: 358.7 uA. `signoff sim signoff/dsm2.toml noise --corner tt`: 28.0 uVrms (stretch row, still missed).

The CI of b0b5b38 (.ci/run in a fresh clone beside the shared folder) gave the same settle, start-up and loop figures and met every row of the modulator's configuration, and so did the CI of 84b30d2, whose post script also holds the common mode's final value to 10 uV over the last 100 ns (it moves at most 4.1 uV). OTA1's gain in the model's block runs there was 66.6 to 67.8 dB. The offset before trim rose from 3.31 to 5.43 mV on the worst die (ff_cold sample 7) and from about 2.0 to 2.5 mV rms, which we have not traced; after trim the worst die reads 0.228 mV (tt sample 8), against 0.226 mV before.

The step to the bottom of the swing is still the slowest of the bench at ss_hot, and settle_diff there leaves 4.5 ns.

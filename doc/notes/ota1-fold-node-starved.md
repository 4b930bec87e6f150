# OTA1 fold node starved on a full step

OTA1's folding sinks carried 85 uA against a 100 uA tail. On a full step the input pair steers the whole tail into one fold node, which then needs more than its sink can take, so the NMOS cascode of that side turns off and the node climbs. At ss_cold the fold node rose from 0.21 V to 0.99 V and stayed above 0.35 V from 29.5 to 70.7 ns into the phase, which spends settling time on recovery.

The sinks now carry 130 uA, 1.3 times the tail: 30 uA fixed on vbn and 100 uA under the CMFB, at the same 2.25 um/uA at L = 3 um as the vbn replica. The PMOS sources and both cascodes carry the 80 uA that the fold needs, with the sources at the replica's density. The larger branch current halves the cascodes' output resistance, so both cascodes went from L = 1 um to 1.5 um, which gives back most of it. We estimate OTA1's gain at ss_hot from the loop bench at 1 kHz at about 70.7 dB, 1.5 dB below the first cut (72.2 dB), and the phase margin of the first integrator went from 63.9 to 63.4 deg there (loop_int1 at ss_hot, schematic).

With the new sizes the fold nodes of the settle bench at ss_cold sit at 0.22 V and peak at 0.315 V on the full step, with no point above 0.35 V (settle deck of the sign-off at ss_cold, fold nodes saved by hand). OTA1 draws 260 uA instead of 170 uA.

The sinks still carry 1.3 times the tail, but at 4.5 um/uA, with 82.2 uA fixed on vbn and 50 uA under the CMFB, and the PMOS cascodes are twice as wide (doc/notes/ota1-cascode-headroom.md).

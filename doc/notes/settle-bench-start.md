# Settle bench measured before the common mode had settled

The settle bench idled four cycles from a start with its references and bias ramping up from zero, and the CMFB control lines held at one fixed guess. At ss_hot x1's common mode was still 37 mV under VCMO at the measured step, and the step ran from -0.13 to +0.47 V instead of +-0.3 V, because the first cycles, with the OTAs not yet biased, had shifted the differential level.

The bench now starts with vref, ibias and the bench supply at their final levels (`lead=1` in the bench sources), so the operating point holds both OTAs biased. An operating point run first reads vbn and VCMO at the corner, and the CMFB control and refresh plates start from them. After six idle cycles the idle levels are 0 and -0.3 V within 2 mV, and the common mode has stopped moving. The post script fails when either end of the measured step is more than 10 mV from +0.3 V and -0.3 V, and prints the common mode at the start of the step against VCMO (cm_start_mv).

At the start of the step the common mode sits within 0.6 mV of VCMO at tt, ss_hot and ss_cold and 1.6 mV above it at ff_cold, where the CMFB's own charge injection holds it. It no longer moves there, so the bench's condition is that the common mode has settled, and the offset from VCMO is printed (settle at each corner, schematic).

The bench now idles one cycle before its first full step. From the same operating-point start the common mode sits within 5 mV of VCMO at the measured steps, and each step's ends are still held to 10 mV (doc/notes/ota1-cascode-headroom.md).

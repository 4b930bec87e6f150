# OTA1 gain below 70 dB with low folding nodes

The first cut of ota_folded1 gave 67.5 dB at ss_hot and 67.0 dB at ff_cold, short of the 70 dB that the first integrator needs at ss_hot. The folding nodes sat at 0.16 to 0.23 V. There the folding sinks were barely saturated and each side's sink conductance was 33 uS, so the folding node resistance, and with it the NMOS half of the output resistance, was low.

We lowered the vbnc diode (MNCB) to 0.8 um and the vbpc diode (MPCB) to 1.6 um. The folding nodes now sit at 0.19 V (ff_cold) to 0.28 V (ss_hot), and the PMOS sources keep 0.21 to 0.29 V. We also lengthened the sinks and the PMOS sources from 2 um to 3 um for their offset share, which added about 1 dB. OTA1 now gives 72.2 dB at ss_hot and at least 72.9 dB at the other corners.

The price is output swing at ss_hot, where the higher saturation voltages leave a linear range of 0.86 V differential (gain above 210) against 1.07 V at ss_cold.

Seen in the schematic at ss_hot and ff_cold, in the open-loop AC bench (scratch runs ac_ss_hot and ac_ff_cold, first sizing).

The cascode bias diodes were moved again, to MPCB 3.2/1 and MNCB 1.4/1, with wider cascodes and sinks, so that the cascodes keep their saturation at the ends of x1's swing. OTA1's gain is now 66.6 to 67.8 dB (doc/notes/ota1-cascode-headroom.md).

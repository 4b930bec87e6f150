# Noise bench referred OTA1's noise through the static gain

The noise bench referred the closed-loop output noise to the input through the DAC path, so OTA1's noise reached the input through the static closed-loop gain (1/beta)/(Cs1/Ci1), about 4.2. In the sampled integrator OTA1's low-frequency noise moves charge only through the capacitors that switch onto the summing node, as its offset does, which gives (48 + 31)/48 = 1.65. The bench overstated the OTA part about 2.5 times (43 uV where about 17 uV was expected at tt) and left out the wideband thermal noise that the end of phase 2 samples.

The bench now takes the noise density of the summing nodes in closed loop, with a source in series with one OTA input, from 1 Hz to 10 GHz (`scripts/noise_post.tcl`). Below the band edge (7.8 kHz) it is referred to the input by (Cs1 + trim)/Cs1. Above it, the sampled part folds flat over half the clock, so the band keeps 1/128 of it, referred the same way. kT/C of both phases is added. The figure stays an estimate, because ngspice has no periodic noise analysis. The referral is tested with known spectra and capacitor counts (`tests/test_noise_post.tcl`).

At tt the estimate is 31.3 uVrms: 21.3 uV from the OTA and switches in the band, 17.7 uV sampled from above it, and 14.5 uV of kT/C (noise at tt, schematic, after the larger folding sinks). The stretch row of 25 uVrms is still missed. OTA1's flicker noise is most of the in-band part.

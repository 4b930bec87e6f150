# Settling error read before the phase ends

The model's settling error was first taken as the part of a full step that x1 had not reached at the end of phase 2, against its value late in the next phase 1. On the extracted first integrator at tt that read -2.2%, while the settle bench has x1 within 0.1% of a full step 140 ns into the phase. x1 ended phase 2 at 0.7467 V and sat at 0.7340 V late in phase 1, a drop of 12.7 mV with the summing nodes back at the same -0.2 mV. The schematic first integrator dropped by 0.07 mV at the same point (model stage at tt, reltol 2e-4).

The cause is coupling in the drawn array. Magic extracts 24.5 fF between sp and Cs1's bottom plate net (xnet_bsp) and 25.4 fF on the n side. In phase 1 the bottom plates leave the DAC level for the input, here 1.2 V differential, and push 23 fF x 1.2 V of charge onto the summing nodes while Cs1's top plates are off them, so x1 moves by that charge over Ci1. At the start of phase 2 the plates go back to the DAC level and take the charge out again. Over a whole cycle the coupling adds (23 fF/Ci1)(u[n+1] - u[n]), which is zero for a DC input and about 1% of the input's change from one cycle to the next for a sine, so it moves neither the offset fit, which steps x1 from one phase 1 to the next with a fixed input, nor the dc and settle rows.

The model run now reads the settling error from x1 and x2 alone at three times 40 ns apart ending phase 2 (435 to 475 ns into the cycle), and sums their geometric tail to its end. The step scales come from x1 late in phase 1 of two cycles, where the coupling cancels. At tt this gives 6e-6 for the first integrator and 1.4e-3 for the second (sndr at tt).

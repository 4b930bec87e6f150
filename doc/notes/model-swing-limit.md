# Model swing limit at ss_hot

The model clips each integrator at a differential output taken from its OTA. It was first the output where the OTA's incremental gain had fallen to a tenth of its value at zero output. At ss_hot that clipped x1 at 0.764 V (OTA1's gain 3444 at zero, 764 at 0.7 V, 220 at 0.8 V), below the 0.80 V that a -6 dBFS sine reaches there, and the model's SNDR fell to 68.5 dB against 76 dB at the other corners (sndr at ss_hot). The transistors do not stop integrating at that level. What the loop loses is the summing node's large-signal error, the input that the OTA needs for its output, times the capacitance that switches on and off the node. At 0.8 V that error is about 0.6 mV, which costs well under 1 mV a cycle.

A hundredth of the gain moved the limit to 0.95 V at ss_hot. We then found that an .ac away from zero output is not to be trusted under the sign-off's HSPICE compatibility, where it read a gain of 231 at 1.2 V at ss_cold between 28 at 1.15 V and 25 at 1.25 V, although the operating points there were smooth. The limit is now the output at which the OTA needs 2 mV more differential input than at zero, read from operating points alone, and only the gain at zero comes from an .ac. It is 0.948 V at ss_hot, 1.158 V at ss_cold, 1.258 V at tt and 1.523 V at ff_cold for OTA1 (sndr at each corner). Up to it the model keeps the small-signal leak, which understates the loss by up to 0.82 x 2 mV, 1.6 mV a cycle, just inside the limit.

A 256-cycle DC run at 0.3 V with the ss_hot parameters moved the model's average by 0.036% of full scale with x1 clipped at 0.764 V, and by 0.18% at 0.70 V.

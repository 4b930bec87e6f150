# Real-number model

The model (model/dsm2_model.sv) updates the loop once a clock cycle in real numbers. Each bench that uses it first runs short block decks at its own corner and derives the model's parameters from them (scripts/model_run.tcl), then writes a small top with those parameters into its run folder and runs it in Icarus. Nothing is carried over from another bench or corner.

## Equations

With d[n] = +VREF when y[n] = 1 and -VREF otherwise:

    y[n]    = 1 when x2[n] > COMPARATOR_OFFSET
    x1[n+1] = clip(p1 x1[n] + s1 (u[n] + OFFSET + trim(code) + e[n] - d[n]), X1_LIMIT)
    x2[n+1] = clip(p2 x2[n] + s2 (x1[n] - d[n]), X2_LIMIT)

    p = (1 + 1/GAIN) / (1 + (1 + A + SWITCHED)/GAIN)
    s = A (1 - SETTLE) / (1 + (1 + A + SWITCHED)/GAIN)

trim(code) is the sign of trim5 times STEP (W0 b0 + ... + W4 b4), and e[n] is seeded Gaussian noise of rms NOISE. SWITCHED is the capacitance other than Cs whose top plate joins the summing node in the integration phase, over Ci. It carries the summing node's error away in the next phase just as Cs does, so it adds to the leak. The first model left it out, which understated the first integrator's leak by 1.65 times and the second's by 1.5 times.

## Parameters

| parameter | source | how |
|---|---|---|
| GAIN1, GAIN2 | OTA run | .ac at 1 Hz with a servo holding the differential output at zero |
| X1_LIMIT, X2_LIMIT | OTA run | output at which the OTA needs 2 mV more differential input than at zero, the smaller of the two sides, from operating points with the output held at 0 and at 0.7 V to 1.8 V each way in 0.1 V steps |
| A1, A2 | stage run | the x1 and x2 steps late in phase 1 over their drives (-0.6 V - VREF and x1 - VREF), less the gain and settling factors of s |
| SETTLE1, SETTLE2 | stage run | x1 and x2 at 395, 435 and 475 ns into the cycle, late in the step's phase 2, the tail summed to its end (Aitken), over the step |
| VREF | stage run | average of vref inside the macro over the cycle |
| COMPARATOR_OFFSET | comparator run | mean threshold of a rising and a falling ramp from -100 mV to 100 mV in 2 mV steps |
| NOISE | noise run | the noise bench's in-band estimate times sqrt(OSR) |
| OFFSET, STEP | trim run of the dc bench | offset at code 0 and step at 27 C and 1.8 V |
| W0 to W4 | none | nominal, as the dc bench's trim run has no bit windows |
| SWITCHED1, SWITCHED2 | capacitor counts | 31/96 (trim units over Ci1) and 12/24 (Cr2 over Ci2) |

The runs are these:

| run | circuit | first integrator | ngspice at tt |
|---|---|---|---|
| OTA | ota_folded1 and ota_folded2 with the ladder and bias generator, output common mode held at VCMO, 25 operating points and one .ac | not in it | 5 s |
| comparator | StrongARM fed through OTA2's 5 kOhm with integrator 2's load, 202 decisions | not in it | about 10 s (5 s for the 82 decisions of an earlier ramp of +-2 mV) |
| stage | the offset bench's first-integrator stage for one cycle at -0.6 V in and y at 1, with its operating point | extracted | 14 s |
| noise | the noise bench's deck, referred by scripts/noise_post.tcl with the bench's own options | schematic pieces, wiring lumped | 2 s |

The four runs take 22 to 26 s of ngspice at tt, ss_hot and ss_cold and 36 s at ff_cold, where the stage alone takes 22 s. The dc bench runs all but the noise run, because it compares the model with a noiseless transient.

## Benches

The dc bench runs the model for the transistor run's input (0.3 V), trim code and cycles (8 settling, 256 averaged), and prints agree_pct_fs, the difference of the two triangular averages times the reference at the pin, in percent of 0.6 V. The model runs without input noise there.

A DC input forces the loop's average to the input whatever a1, a2, the leak or the comparator offset are, so agree_pct_fs alone cannot see them. The dc bench therefore also steps the model once from each transistor state of its 256 averaged cycles. The deck samples x1 and x2 late in phase 1 (220 ns into the cycle) and y in phase 2, and x2 again at the comparator's edge. model/dsm2_step.sv calls the model's own update functions (next_x1, next_x2 and decide in model/dsm2_model.sv) with the transistor's x1[n], x2[n], y[n], input and code, and never runs the model open loop. The figures are these:

| figure | definition | row |
|---|---|---|
| state_x1_pct | rms(predicted x1[n+1] - transistor x1[n+1]) / rms(x1[n+1] - x1[n]), in % | model_state_x1, at most 2 |
| state_x2_pct | the same for x2 | model_state_x2, at most 2 |
| model_comparator_misses | decisions of the model's comparator, with its offset, on the transistor's x2 at the edge, against the transistor's y where that x2 is more than 5 mV from the offset | model_comparator, 0 |

On the dc run at tt, a 3% slip in a1 or a2, a leak 80 times the real one, 3% of a step left unsettled or a swing limit inside the run's peak moves its state figure past 2%, and a comparator offset of +-30 mV gives misses (tests/test_one_step.tcl on the run's states in tests/cases).

The trim search of the offset and dc benches (scripts/trim_search.tcl) runs the successive-approximation logic on the model with shorted inputs (model/dsm2_search.sv). Its parameters come from all four block runs at 27 C and 1.8 V for the point's process, the trim's own conditions, in a folder of the run named after the search, with the trim run's offset, step and, where it measured them, bit weights. The search's model therefore has the process's gain, swing, settling, comparator offset and in-band noise at the conditions of the trim, wherever the bench itself runs.

The sndr bench runs the model with noise for 65536 cycles of a -6 dBFS sine (0.301 V) at bin 67, at code 0 with no offset, since a DC level lands in the bins that the SNDR leaves out. scripts/spectrum.tcl takes the Hann-windowed FFT of the bitstream with tcllib's math::fourier. The tone completes 67 cycles in the record, so it fills its own bin and the two beside it and leaks nowhere else, and a tone off its bin fails. sndr_db is the power of those three bins over all other bins from 2 to 256 (fs/256), harmonics included.

## Results

The dc bench at tt gives agree_pct_fs = 0.0121% of full scale, against 0.3%. The transistor run, on the extracted first integrator, averages 0.501696 and the model 0.501575 at code 0 (dc at tt). One step from each of its 256 states, the model misses x1 by 0.027% and x2 by 0.043% of their own steps, and its comparator takes no decision against the transistor's (state_x1_pct 0.0274, state_x2_pct 0.0429, model_comparator_misses 0, model against extracted, `signoff sim signoff/dsm2.toml dc --corner tt` at commit 168f598). The other corners have not been run with the model yet.

From the sndr bench at each corner, model with the parameters of that corner's block runs:

| corner | sndr_db | inband_uv (estimate) | x1_limit_v | x1_peak_v | settle1 | settle2 |
|---|---|---|---|---|---|---|
| tt | 75.95 | 30.3 | 1.258 | 0.801 | 5.8e-6 | 1.4e-3 |
| ss_hot | 75.04 | 32.8 | 0.948 | 0.800 | 2.1e-4 | 9.3e-3 |
| ss_cold | 76.71 | 26.9 | 1.158 | 0.810 | 6.0e-5 | 3.9e-3 |
| ff_cold | 76.62 | 28.0 | 1.523 | 0.796 | 5.0e-7 | 1.5e-4 |

The stretch row of 85 dB is missed at every corner. The in-band noise alone caps a -6 dBFS tone at about 77 dB, and the model without noise, with its default parameters, gives 84.1 dB for the same tone and record (run by hand).

## Limits of the model

- The leak uses the small-signal gain up to the swing limit, so it is understated where the gain has fallen, by up to 1.6 mV a cycle just inside the limit (doc/notes/model-swing-limit.md).
- The extracted first integrator couples 24 fF from each Cs1 bottom plate into its summing node, which adds about 1% of the input's change from cycle to cycle. The model leaves it out (doc/notes/model-settling-sample.md).
- The dc bench's model takes the offset at 27 C and 1.8 V at every corner, as the transistor run does with its code, so the offset's drift over the corner (up to 0.2 mV, 0.03% of full scale) is not in the model.
- The noise is white with the estimate's in-band total, so the shape of OTA1's flicker noise inside the band is not kept.

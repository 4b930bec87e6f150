Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases by hand and with the loop's difference equations. The first review gave
R1 to R11, all folded into the plan before the first circuit. A second reading of the plan gave S1
and S2, which were checked against the circuit here. The first circuit was then reviewed with its
comparator and modulator run on decks made from the project's own, which gave T1 to T7, repaired in
the circuit and benches. The drawn and extracted first integrator was reviewed in turn, with
short runs of the project's own stage deck and window fit, which gave U1 to U6, and a reading of
their repair by hand and with the loop's difference equations gave V1 to V5. A later reading of
the settle bench's waveforms gave W1. Each row names the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 16

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - Trim at code +31 with the trim top plates always on the summing node: phase 2 pushes 6 fC onto
       Ci1 and phase 1 takes it back, so the trim moves no net charge.
     - The trim top plates switch like Cs1 (VREFMID in phase 1, summing node in phase 2).
     - offset bench: step_mv and the bit weights at every point
   * - R2
     - serious
     - Search for an offset of +0.35 mV. Six truncating decisions leave up to a whole step, and a
       4096-cycle count resolves only 0.29 mV.
     - Triangular count over 8192 cycles a decision, and a seventh decision between c and c + 1 that
       keeps the smaller residual (a tie keeps c).
     - logic bench on the model (offsets across the range, both signs, the ends, half steps,
       +0.35 mV, a step 2% off); doc/notes/trim-search.md
   * - R3
     - serious
     - Shorted inputs with a 20-cycle window whose bits sum to +-2. With the nominal a1 VREF, a 0.33%
       vref drop and 60 dB of OTA gain give up to 0.31 mV of false offset.
     - The offset is the ratio of the fitted a1 Voff to the fitted a1 VREF over the same window, times
       the vref at the pin. OTA1's gain is 66.5 dB or more, and the fit takes its leak.
     - measurement tests of the offset fit (bit sums 0 and +-2, gain errors, both orders, and
       OTA1's finite gain as a leak shared by the windows of a run)
   * - R4
     - serious
     - ss_hot with cap high: a 2.13 um trim unit grows 21% and a large Cs1 12%, so the step is
       0.42 mV, and 0.36 mV with a range of only +-11.2 mV at ff.
     - Cs1, Ci1 and the trim from one 3.1 um unit (48, 96 and 1 to 16 units), TRIMP - TRIMN = VREF/32.
     - offset bench: step_mv at every process corner; offset_trimmed at ss_hot and ff_cold
   * - R5
     - serious
     - Loop gain by double injection at the OTA input gives the return ratio, 90 deg less the
       non-dominant poles, without the feedforward zero that the row means.
     - pm_deg from the reference's first approach (summing nodes driven, beta from the divider,
       L = beta A_o). The return ratio is printed beside it.
     - loop-margin tests with an ideal gm (76 and 71 deg); loop_int1 and loop_int2 print both
   * - R6
     - serious
     - Integrator 2 in phase 1, Cs2 and Cr2 off its summing node: Cf 0.5 pF and Co 0.45 pF give 61 to
       64 deg from the zero alone.
     - Co2 of about 0.9 pF, non-dominant poles at most 12 deg.
     - loop_int2, both phases
   * - R7
     - serious
     - CI time: 56 offset points at three runs of 40 cycles take 168 CPU-minutes alone.
     - Two runs a point, and bench lengths set from the measured cost of a cycle.
     - CI wall time printed by .ci/run and kept in the README
   * - R8
     - serious
     - ss_hot with cap high and a large input pair: the time constant becomes 25 ns and 0.1%
       settling takes 225 ns.
     - gm of about 420 uS at ss_hot (560 uS at tt), OTA1 budget 170 uA.
     - settle at every corner
   * - R9
     - serious
     - ss, -40 C, 1.62 V: a standard transmission gate at 0.81 V measures 44 kOhm, so CMFB refresh
       and the sampling of x1 fail.
     - lvt transmission gates near VDD/2, standard ones near the rails. A measure whose event is
       missing gives no value.
     - startup, settle_cm and dc_corners at ss_cold
   * - R10
     - serious
     - ss, -40 C, 1.62 V: a pfet_01v8 input pair needs 1.22 V of source-gate voltage and leaves its
       tail 0.1 V.
     - pfet_01v8_lvt input pairs.
     - settle and dc at ss_cold
   * - R11
     - minor
     - The swing table used exact inputs. With real start states x1 reaches 0.83 V and x2 0.64 V at
       the DC row.
     - Table corrected; 0.9 V differential linear range at ss_cold.
     - dc at every corner
   * - S1
     - serious
     - Selected trim units also sample OTA1's offset, so the offset at magnitude N is
       Vos (1 + N/48) - 0.39 mV N. Code 31 nulls at most 7.4 mV, and the step depends on Vos.
     - All 31 units a side switch their top plates at every code; a unit whose bit is clear keeps its
       bottom plate at VREFMID. The offset then carries a fixed factor of 1.65.
     - offset bench: ranges at +31 and -31 and the step at every die. At tt with eight mismatch
       samples (offsets of -4.2 to 5.9 mV) the two ranges agree within 40 uV, where the plan's
       switching would part them by about 4.6 mV at 5.9 mV, and the step shows no trend with the
       offset
   * - S2
     - serious
     - No bench needs the large trim codes, so a dead top trim bit passes every row and the macro
       ships with about 5.9 mV of range.
     - The offset bench measures every bit and the codes +31 and -31 in its 27 C run, and gives
       after_mv no value unless the bit weights, the step and the 12 mV range are right.
     - offset bench: w0 to w4, range_pos_mv, range_neg_mv; a test of the bench with bit 4 dead
       (bench_dead_top_bit)
   * - T1
     - serious
     - Default trapezoidal integration at reltol 1e-3: the StrongARM regenerates inside one time step
       and Newton settles on the wrong side (3 of 38 decisions against x2 at tt, 6 at ff, -40 C).
     - Integration chosen by a comparator bench: gear alone still erred at tt, ss_cold and ff_cold,
       gear with trtol 1 decided every input right at every corner, so the sign-off set
       ``method=gear trtol=1``. Trapezoids with trtol 1 decide every input right too and give the
       same figures for a tenth less time, so the sign-off now sets ``method=trap trtol=1 klu``.
       The offset decks, which hold no comparator, leave trtol at 7 and tighten reltol for the x1
       steps instead.
     - comparator bench rows (wrong decisions, hysteresis, offset, kickback) at every corner; dc
       bench wrong_decisions at every corner; doc/notes/integration-method.md
   * - T2
     - serious
     - Delayed phases lagged 20.8 ns at tt and 35.5 to 38.8 ns at ss_hot, past the 20 ns gap, so
       integration started about 30 ns into phase 2.
     - Each delayed edge is a poly resistor discharging a MIM capacitor into a NAND latch: 3.6 to
       6.7 ns at every corner, 154 transistors against 186.
     - phase_gen bench rows (delays, gaps, edges) at every corner; settle; doc/notes/phase-delay.md
   * - T3
     - serious
     - OTA1's sinks took 85 uA against a 100 uA tail: on a full step at ss_cold a fold node rose from
       0.21 V to 0.99 V for 41 ns.
     - Sinks of 130 uA (1.3 times the tail), sources and cascodes at 80 uA, cascodes at L = 1.5 um to
       keep the gain. The fold node now peaks at 0.315 V at ss_cold.
     - settle at every corner and at the crossings; doc/notes/ota1-fold-node-starved.md
   * - T4
     - moderate
     - The noise bench referred OTA noise by the static gain 4.2 instead of the switched capacitance
       1.65, and left out the sampled wideband noise.
     - The summing nodes' noise in closed loop is referred by (Cs1 + trim)/Cs1, the part above the
       band is sampled and folded, kT/C is added, and the figure is stated as an estimate.
     - noise bench; tests of scripts/noise_post.tcl with known spectra and capacitors;
       doc/notes/noise-referral.md
   * - T5
     - moderate
     - The settle bench measured at ss_hot with x1's common mode 37 mV under VCMO, on a step from
       -0.13 to +0.47 V.
     - The bench starts biased, reads vbn and VCMO from an operating point for the CMFB's start, and
       idles until the common mode has settled. The post script fails when an end of the step is
       more than 10 mV off +-0.3 V.
     - settle at every corner (cm_start_mv); tests of scripts/settle_post.tcl;
       doc/notes/settle-bench-start.md
   * - T6
     - process
     - The offset and dc benches shared each die's trim run through a hash-keyed cache and polled for
       another point's log.
     - Each point runs its own 27 C trim run: every bit at a 27 C point, code 0 and +-31 elsewhere.
     - offset and dc benches; doc/notes/offset-windows.md
   * - T7
     - minor
     - loop_post's zero-to-pole figure read the 10 GHz feedthrough, not CC/Cf^2.
     - Dropped. The loop margin with the feedforward zero is the row's figure.
     - loop_int1, loop_int2
   * - U1
     - serious
     - Input common mode 0.2 or 0.4 V on the extracted first integrator: the summing nodes sit
       about 57 mV from VREFMID, and sp and sn see 112.8 and 124.9 fF to the switched top-plate
       nets. Nominal die at tt, code 0: -887 uV at 0.2 V, -41 uV at 0.3 V, +802 uV at 0.4 V.
     - Cs1's top plates are joined to each other through one switch in phase 1 instead of reset to VREFMID, so Cs1
       takes no common-mode charge and the trim units' resets hold the summing nodes. The top-plate
       routes are mirrored so that the two top-plate nets carry equal parasitics.
     - offset_cm bench at every corner on the extracted first integrator (offset and summing-node
       shifts at 0.2 and 0.4 V); coupling bench; doc/notes/layout-common-mode-balance.md
   * - U2
     - moderate
     - A range point searched after a shorter 27 C run with nominal weights, the trim point after a
       longer one with measured weights: at -6.05 mV the two chose codes 15 and 16.
     - Every point of a die runs the same 27 C schedule (8 settle cycles, code 0 and +-31) and the
       search takes the measured step with nominal weights. The bit windows run on the nominal die
       at every corner.
     - test of the schedule's independence of the point; offset_cm bench's bit rows;
       doc/notes/one-code-a-die.md
   * - U3
     - moderate
     - The model's 256-cycle DC average did not move for a 100 mV comparator offset and moved one
       window bit for a1 = 0.35, a2 = 0.7 or 5% unsettled steps, so model_agreement cannot see the
       parameters that SNDR depends on.
     - One-step predictions of x1 and x2 from the transistor run's own states through the model's
       update, and the model's comparator checked on the transistor's x2 at each decision. The trim
       search runs on the corner's whole model.
     - dc bench rows model_state_x1, model_state_x2 and model_comparator at every corner, with
       tests that move each parameter
   * - U4
     - minor
     - The dc error was scaled by vref inside the macro, which takes the ladder's own load on vref
       (about 0.18% FS at 0.3 V in) out of the figure.
     - error_pct_fs against the bench's 0.6 V, the internal figure printed beside it.
     - dc bench, dc_typical and dc_corners
   * - U5
     - minor
     - Settling was measured only for a step about mid-range, where x1 reaches 0.83 V at the dc row.
     - A second full step in the settle bench, ending at +0.83 V.
     - settle bench row settle_top at every corner, extracted
   * - U6
     - minor
     - trim_sar's start held high restarted the search after done and cleared the code.
     - A search starts on a rising start only.
     - logic bench case with start held high
   * - V1
     - serious
     - Symmetric wiring leaves the MIM units' own mismatch: at 0.4 V in the summing nodes move
       57 mV, and a 0.9% unit sigma gives about 0.115 mV sigma of offset at each common-mode end,
       which the 27 C trim cannot remove.
     - The summing nodes' common mode no longer follows the input's (joined top plates, as U1), so
       Cs1's mismatch carries no common-mode charge.
     - offset_cm bench: summing-node common-mode shift within 5 mV at 0.2 and 0.4 V, every corner
   * - V2
     - serious
     - A 1 fF bound a pair lets four pairs add to 3.6 fF, 0.25 mV at a common-mode end.
     - The coupling table bounds sums, within 0.3 fF: each top-plate net's total parasitic against
       the other's, and each summing node's couplings to the switched nets against the other's. The
       common-mode rows are shifts from the same die's 0.3 V figure, at most 25 uV.
     - coupling bench rows; offset_cm bench rows
   * - V3
     - serious
     - The model driven open loop by the transistor bitstream integrates any DC difference: 100 uV
       puts x1 2% off and x2 far off, and an imposed y never exercises the comparator offset.
     - One-step predictions from the transistor's own states, and the comparator checked apart (as
       U3).
     - dc bench state rows at every corner, with tests
   * - V4
     - serious
     - The repairs did not fit 4,200 simulated cycles (5,000 to 5,200 with the full schedule at
       every point).
     - The short 27 C schedule at every point, the bit windows on the nominal die at each corner.
     - simulated cycles printed by .ci/run from the run folders (scripts/cycle_count.tcl), which
       fails past 4,200
   * - V5
     - moderate
     - Rerouting for balance can add crossings of trim bottom-plate buses by top-plate wires and
       move bit 0 past the bench's 3% gate.
     - The coupling table holds every trim bus against every top-plate net.
     - coupling bench; bit rows of the offset_cm bench on the nominal die
   * - W1
     - serious
     - At ss_hot, full steps to x1's ends push OTA1's cascodes out of saturation. Settling read at
       the phase's end hid 219.6 ns.
     - Steps held to their final value. Wider cascodes and sinks, biases moved.
     - settle rows, every corner, extracted

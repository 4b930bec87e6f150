# Output latch held its old level against y at ss_cold

The phase generator's output latch passed y through a minimum transmission gate in phase 2 onto a node held by an always-on keeper. At ss, -40 C and 1.62 V the comparator's NAND could not overpower the keeper through the gate: after a decision of 1 that followed a 0, the held node stayed at 0.52 V and y itself was pulled down to 1.398 V, 86% of the supply, for the whole of phase 2. dout then kept the old decision, and the dc bench refused y's level as neither high nor low, so dc_corners had no value at ss_cold (dc, sign-off in CI, schematic).

The keeper now reaches the held node through a transmission gate that closes only in phase 1, as in a standard latch, so nothing opposes y while the latch is open. The same deck of 4 cycles at ss_cold gives y and the held node at 1.620 V after a decision of 1 (dc run 2 deck cut to 2 us, run by hand with the sign-off's start-up file).

# Trim bit weights spoilt by the channel wiring

## What was seen

The first run of the offset bench on the extracted first integrator (tt, nominal die, gear,
reltol 1e-4, `signoff sim signoff/dsm2.toml offset --corner tt --samples 0`) withheld the
trimmed offset: bit 0 weighed 1.298 steps and bit 1 2.127, against 1 and 2 within 3%. The step
itself read 0.408 mV against 0.393 mV on the schematic. The same bench on the schematic gave
weights within 0.5% of 1, 2, 4, 8 and 16.

## Cause

In the extraction, the bottom plate of bit 0's single unit (21.1 fF and 1.6 fF of fringe) was
coupled by 3.8 fF to the trim's top-plate net and 3.3 fF to Cs1's on the p side, and by 4.3 and
10.9 fF on the n side. Both top-plate nets join the summing node in phase 2, when the trim's
bottom plates move from VREFMID to TRIMP or TRIMN, and return to VREFMID in phase 1, when the
top plates are on VREFMID too. So that coupling moves charge into the integrator every cycle, as
the bit's own capacitor does, and adds to its weight. Coupling straight to the summing node
(10.2 fF) gives its charge back in phase 1 and adds nothing.

Two pieces of wiring made it. The top-plate buses on metal5 ran over the bottom-plate buses on
metal3 across the whole channel, and every half-column's top-plate exit on metal4 crossed every
bottom-plate bus on its way to metal5. Each crossing is about 0.1 fF, and there are 44 of them on
each bus in each channel. The coupling is about the same for every bit, so it matters most to
bit 0, and it bends the trim's steps: with these weights the step from code 7 to code 8 was 0.48
of a step.

## Fix

The channels now hold three bands (layout/integrator1.tcl, CHANNELS): the bottom plates of Cs1
and Ci1 on metal3 next to the array, the top plates on metal5 beyond them, and the ten trim
bottom-plate buses on metal3 outermost, with a VSS line on metal3 between the metal5 band and the
trim band. The top-plate exits now end on their metal5 bus and cross no trim bus, and only the few
switch-row wires of the top-plate nets cross the trim band. The layout grew from 118,150 to
131,460 um2.

After the change, bit 0's bottom plate is coupled by 1.9 fF to the trim's top plate on the p side
and 2.7 fF on the n side, of which 1.6 fF is its own fringe, and by nothing above 0.3 fF to Cs1's
top plate. DRC, LVS and pex pass (`signoff run signoff/integrator1.toml --only drc,lvs,pex`),
and settle_ns at ss_hot is 184.7 ns against 185.5 ns before (settle, extracted).

The same offset bench on the new extraction gives bit weights of 1.004, 2.039, 4.013, 8.029 and
15.91 steps, a step of 0.394 mV, a fit residual of 8.0 uV, and a trimmed offset of -40.7 uV
against a predicted -32.1 uV (tt, nominal die, offset, extracted).

What remains: bit 0 reads 1.003 to 1.024 steps over the 24 dice at 27 C (offset, extracted,
doc/notes/offset-windows.md), within the bench's 3% but not centred. The n side's extra 1.1 fF
from bit 0's bottom plate to the trim's top plate is where to look next.

# The matrix solver: KLU in place of the default sparse solver

## What was seen

CI took about 173 CPU-minutes, above the 150 that a 2-core machine needs, and the offset bench alone
took 109 of them. ngspice's own accounting (`rusage all`) of ten cycles of the first integrator
stage at tt (the offset bench's run 1 deck, gear, reltol 1e-4, 10 ns largest step, schematic first
integrator) gave 25.0 s of which 16.5 s was device load, 4.3 s matrix factoring and 1.6 s solving,
over 5082 accepted and 1768 rejected time points of a 2091-equation circuit.

## What was tried

The ngspice on this machine is built with KLU. With `.option klu` added to the same deck the time
points and iterations stayed the same (5087 accepted, 25400 iterations against 25329) and factoring
fell to 2.7 s. The offset bench at tt, nominal die, both runs (`signoff sim signoff/dsm2.toml offset
--corner tt --samples 0`):

| solver | ngspice s | offset0 uV | step uV | fit residual uV | after trim uV |
|---|---|---|---|---|---|
| sparse (default) | 182.6 | 9.9 | 393.12 | 9.3 | 17.9 |
| KLU | 135.7 | 10.8 | 393.11 | 4.4 | 16.9 |

The settle and comparator benches at tt gave the same figures to four digits with either solver
(settle 141.13 ns, cm settle 91.20 ns, 0 wrong decisions, kickback 10.659 mV). The offset figures
differ by about 1 uV, within the x1 step's repeatability of 4 to 8 uV rms at the input
(doc/notes/offset-windows.md).

Two other options were tried on the same offset bench at tt and not taken:

- `bypass=1` (a device whose terminal voltages barely moved is not re-evaluated) cut another 15%,
  but the fit residual rose from 4 to 32 uV.
- `method=trap` in the offset decks, which hold no comparator, gave 25% fewer time points, but the
  trimmed window at reltol 5e-4 read 64 uV away from the trim run's prediction, against 6 uV with
  gear. At reltol 1e-4 and 2e-4 trapezoids were later found to be the more accurate method, and
  the offset decks use them there (doc/notes/offset-windows.md).

## Fix

`klu` joins the integration settings in `[spice] options` of every configuration. Every figure in
the README comes from runs with it.

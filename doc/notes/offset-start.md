# Offset runs started away from the CMFB's balance

## What was seen

The first run of the offset bench on the extracted first integrator with every sample
(`signoff sim signoff/dsm2.toml offset`) missed offset_range: at tt, 125 C and 1.62 V five of
eight dice were trimmed to between 1.6 and 3.3 mV. The trimmed offset of one die moved by 2 mV
between 27 C and 125 C, with no pattern in sign or size from die to die, and the fit residual of
those runs was 8.8 to 12.1 uV, against 2 to 4 uV at 27 C.

The trimmed figure also depended on how long run 2 settled before its 20-cycle window (tt,
125 C, 1.62 V, samples 1 and 2, extracted):

| settle before the window | after_mv, samples 1 and 2 |
|---|---|
| 4 cycles | 2.24, 2.03 |
| 8 cycles | 0.85, 0.57 |
| 12 cycles | 0.31, 0.25 |

## Cause

The decks started each CMFB from fixed guesses, cmctrl and the refresh capacitors' tops at 0.64 V
and their bottoms at VDD/2. At 125 C and 1.62 V the balance is vbn = 0.589 V and VCMO = 0.817 V.
Sampled once a cycle (run 2 of sample 2, 40 cycles), x1's common mode fell to 0.38 V in the
first phase and came back at about a third of the remaining error a cycle, reaching 0.81 V only
after some 15 cycles. The summing nodes follow x1's common mode through Ci1: they started near
-0.29 V, rose to 0.32 V and settled to 0.296 V over some 25 cycles. Through the pair's
mismatch the moving common mode shifts the drift of x1 from cycle to cycle, and the fit,
d = A - B y - g x1, took the decaying drift for a leak. With x1 alternating about a level of
about -10 mV, a wrong leak moves A and so the offset.

## Fix

Each run of the offset and dc benches now runs an operating point of the same deck first
(scripts/modulator_run.tcl, `deck` without a start), reads vbn, VCMO and VREFMID from it, starts
both CMFBs at that balance and the summing nodes at VREFMID. The operating point costs about two
seconds a run. The table's runs started the summing nodes at a fixed 0.3 V; with VREFMID from the
operating point (0.299 V) the same two dice read 0.141 and 0.139 mV.

| start | settle before the window | after_mv, samples 1 and 2 | fit residual of run 1 (uV) |
|---|---|---|---|
| guessed CMFB levels | 4 cycles | 2.24, 2.03 | 12.1, 8.8 |
| guessed CMFB levels, summing nodes at 0.3 V | 4 cycles | 0.043, 0.017 | 7.5, 4.7 |
| CMFB from the operating point, summing nodes at 0.3 V | 4 cycles | 0.139, 0.135 | 1.9, 1.7 |
| CMFB from the operating point, summing nodes at 0.3 V | 16 cycles | 0.142, 0.141 | 1.9, 1.7 |

With the balanced start the trimmed figure moves by less than 7 uV between 4 and 16 cycles of
settling.

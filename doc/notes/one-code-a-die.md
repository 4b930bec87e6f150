# One code a die

Every point of a die in the offset bench (the 27 C point of offset_trimmed and the four supply and temperature points of offset_range) runs the same trim run and gives the search the same inputs, so all of them take one code. The run is at 27 C and 1.8 V: 8 settle cycles, code 0 for 3 cycles, then one settle cycle and 3 cycles at +31 and at -31, 19 cycles in all. The search runs on its offset and step with nominal bit weights. The dc bench's trim run is the same run.

Before this, the 27 C point ran every bit alone (39 cycles) and searched with the measured weights, while a range point ran code 0 and +-31 after 4 settle cycles (15 cycles) with nominal weights. The two could choose different codes for one die, for example 15 and 16 at -6.05 mV, so offset_range was not judged at the code that offset_trimmed was.

## Choice

We considered two ways to reach one code a die:

- Every point runs the full run with its bit windows and searches with measured weights. This adds 24 cycles at each of the 32 range points, 768 cycles, and does not fit the budget of 4,200.
- Every point runs the short run and searches with nominal weights. This is what we took. The 27 C point keeps its 8 settle cycles, so its offset and step are measured as before.

The bit weights are still checked, now on the nominal die at each corner, by the offset_cm bench (rows trim_bit_weights, trim_step, trim_range_pos and trim_range_neg). A dead or shorted bit is a fault of the array's drawing and shows on every die, so the nominal die finds it. The weights of a single mismatched die are no longer measured or given to the search. Over the 24 dice of the extraction bit 0 weighed 1.003 to 1.024 steps and bit 4 15.90 to 15.93 (doc/notes/offset-windows.md), so a code chosen on nominal weights lands up to about 0.1 of a step (40 uV) from where the model predicts it. At every point the step must still be within 2% of nominal and both ranges at least 12 mV, or after_mv is withheld, so a dead top bit is still caught at every point by the +-31 range check.

The test offset_one_code_a_die writes run 1 at 27 C and 1.8 V, at -40 C and 1.62 V and at 125 C and 1.98 V with a stand-in ngspice and requires the three decks to be identical. It also requires the search's inputs to be the measured offset and step with weights of 1, 2, 4, 8 and 16.

The offset bench was run at tt with two samples (`signoff sim signoff/dsm2.toml offset --corner tt --samples 2`, extracted first integrator, 10 points). Each die read the same offset, step and code at all five of its points (sample 1: -2.752 mV, code 7; sample 2: -0.153 mV, code 0). after_mv was 0.033 and 0.156 mV at 27 C and at most 0.153 mV over the range points, each point 43 cycles.

## Cost

| run | points | before (cycles) | after (cycles) |
|---|---|---|---|
| offset run 1 at a 27 C point | 24 | 24 x 39 = 936 | 24 x 19 = 456 |
| offset run 1 at a range point | 32 | 32 x 15 = 480 | 32 x 19 = 608 |
| dc run 1 | 4 | 4 x 15 = 60 | 4 x 19 = 76 |
| offset_cm, nominal die | 4 | none | 4 x 65 = 260 |
| total | | 1,476 | 1,400 |

The offset_cm bench also holds the input common-mode rows, whose windows take 32 of its 65 cycles. Without them, the bit check on the nominal die would cost 4 x 39 = 156 cycles.

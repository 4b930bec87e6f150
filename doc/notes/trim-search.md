# Trim search

The trim search (rtl/trim_sar.sv) chooses the first integrator's 6-bit sign-magnitude trim code from the modulator's bitstream, with the inputs shorted. It runs on the modulator clock and takes seven decisions, each on a weighted count of the bitstream at one code.

## Decision sequence

Each decision applies a code, waits 64 cycles for the loop to settle there, counts 8192 cycles, and then takes one cycle to turn the count into a sign and a residual and one cycle to decide. A decision takes 8258 cycles, and the whole search 57,806 cycles (28.9 ms at 2 MHz).

| decision | code under test | rule |
|---|---|---|
| 1 | 0 | the sign is negative when the count is above half, since a positive offset makes the bitstream mostly high |
| 2 to 6 | the kept magnitude plus bit 4, 3, 2, 1, then 0 | the bit is kept while the residual keeps the sign found in decision 1 |
| 7 | c + 1, the kept magnitude c one step further out (31 stays 31) | c + 1 replaces c only if its residual is smaller, so a tie keeps c |

The trim code changes at the clock edge of each decision, so the loop always settles at the code that the next count reads.

## Count and its resolution

The count weights the 8192 bits with a triangle that rises from 1 to 4096 and falls back to 1. The weights sum to 16,781,312, so the count needs 25 bits and its distance from half (8,390,656) needs 24. One trim step of 0.39 mV moves the count by about 5,460 from half, and one count is 0.07 uV at the input.

A plain count of the bits is off by the change of the integrators' states over the window divided by its length. The triangle takes a second difference, which suits the second-order loop. On the model without noise (runs of the logic bench's testbench at five offsets from -5.13 to +11.9 mV, with a probe of the count that is not kept), the triangular count read the residual within 0.14 uV at every decision, while a plain count of the same 8192 bits was off by up to 112 uV.

White input noise of sigma a sample reaches one count as sigma times the root of the sum of the squared weights over the sum of the weights, sigma / 78.4. At the 360 uV a sample that the logic bench uses (about 32 uVrms in band at OSR 128), one count reads the residual with 4.6 uV rms, a hundredth of a step. A decision can therefore go wrong only where the code under test leaves a residual within about 20 uV of zero, and there either neighbour is as good.

## Why a seventh decision

The five magnitude decisions truncate. They keep every bit that does not carry the residual past zero, so c is the largest magnitude that leaves the offset's own sign, and c + 1 overshoots. The residual at c then lies anywhere between zero and one step (0.39 mV), which would exceed the specification's 0.3 mV limit for the trimmed offset. The nearest code is either c or c + 1, so the seventh count at c + 1 is compared with the count kept for c. After it the residual is at most half a step plus the count's error.

The same comparison recovers a magnitude decision that noise turns the wrong way. Such a decision happens only where the code under test is within the noise of zero residual, and dropping its bit leaves c one step below that code, which decision 7 then picks.

The search assumes a monotonic trim. If a bit weighed less than the sum of the bits below it, a code could lie below its lower neighbour and the truncating decisions could miss the nearest code. The offset bench reads bit weights within a few percent of nominal, far from that.

## Verification

The logic bench (scripts/logic_bench.tcl, testbench tests/logic/trim_sar_bench.sv) runs the search in Icarus on the real-number model with shorted inputs, once for each case of tests/cases/trim_search.txt. The loop of model and search is model/dsm2_search.sv, which the product path's search also runs, and the testbench around it holds the checks. Each case gives the model's offset, trim step, bit weights, noise and seed. The testbench computes the residual of every code from the case's own parameters and passes the case when the code found leaves a residual within 4 sqrt(2) times one count's rms noise, plus 1 uV, of the smallest. It also requires done after exactly 57,806 cycles.

The 24 cases cover both signs across the range, the ends at +-12 mV and +13 mV beyond them, exact half steps (where either neighbour passes), a whole 16 steps, +-0.35 mV, steps 2% long and short, bit weights up to 2.4% off, no noise and twice the noise. One case holds start high from the first edge on, and then also requires done, busy and the code to stay for 100 cycles after done. Every case passed in `signoff sim signoff/dsm2.toml logic_bench` (model, RTL), each on the nearest code or on an equal neighbour at a half step.

The planted fault tests/faults/trim_keep_sign.patch keeps a magnitude bit whenever the count is not above half, which is right for a positive trim only. With it applied to a copy, the logic bench failed 14 of the 24 cases: every case with a positive offset, and the zero case, whose count at code 0 came out above half through the noise.

The script's own tests run a case with bit 4 1.5 steps short at -14.8 steps without noise, where code 16 lies below code 15. The search ends on 16 with a residual of 0.3 steps against 0.2 steps at 15, and the bench must count it as a failure.

# Model: detector law and its spread

## Failure

The model's 200 chips missed the yield row by 7 to 9 dB at every corner, and the noisy chips stopped early in their first amplitude pass. The detector model was the cause in two ways.

- `logdet_phasor` wrote its law as `slope*20.0*log(effective)/ln(10.0)`. In Verilog-A `log()` is already the base-10 logarithm, so the law's slope was 2.3 times too small (7.0 mV/dB against the card's 16.2 mV/dB at tt), while its noise term, written as `slope*20/ln(10)*noise/A`, was right. Every decision saw 2.3 times the noise it should.
- The yield bench drew each chip's floor from the offset sigma of one limiter pair placed at the channel output, which gave floors from 0.13 to 17 mV against the fitted 0.127 mV. The detector's input and every limiter stage are AC-coupled, so no limiter offset reaches a rectifier, and logdet_tf under the kit's mismatch keeps its log line down to 0.3 mV.

No test ran a Verilog-A block against its own equation, so neither showed before the yield run.

## Fix

- The law is `slope*20.0*log(effective)`. tests/test_veriloga.py runs each compiled block alone in ngspice against its equation: the interpolator's outputs and image for a known split and injection, the filter's two sequences, the quantiser's codes, and for the detector its slope at 0.5, 5 and 50 mV, its floor (A = 0 and A equal to the floor read 3.01 dB times the slope apart), its noise inputs, ripple and output filter. With the old law compiled from a copy, all five detector tests failed (the slope test read 0.139 V for 20 dB against 0.32 V, a ratio of ln 10).
- Noise now enters as in-phase and quadrature noise added to the residual before the law (doc/notes/model-repeatability.md), so its effect in dB follows 1/A through the whole search.
- The yield bench fits the law on 20 samples of the detector under the kit's mismatch at its corner (benches/logdet_law.sp, levels 0.1 to 50 mV, one fit a sample) and draws each chip's slope, intercept and floor from the nominal law moved by the samples' covariance. The top and the output filter stay nominal.

The sample deck holds each level 5 us and limits the step to 25 ns, against 8 us and 4 ns in logdet_tf, so that 20 samples fit in the bench's 10 minutes of CPU. At tt the nominal detector reads up to 2.2 mV lower in it than in logdet_tf, the same in every sample, so the spread is not changed.

## Spread at tt

From the mc bench at tt (`signoff sim signoff/rowiqtrim.toml mc --corner tt`, core extracted, other blocks schematic), 20 samples:

| Figure | Nominal (logdet_tf) | Samples |
|---|---|---|
| Slope | 16.20 mV/dB | 14.88 to 17.25 mV/dB, sigma 0.58 |
| Intercept (det at 1 V) | 1.303 V | 1.244 to 1.354 V, sigma 27 mV |
| Floor | 127 uV | 92 to 167 uV, sigma 22 uV |

The intercept spread cancels in a decision, because the hold and the compare read the same detector. With the law corrected and this spread, the 200 chips at tt gave a first percentile of 39.4 dB with det noise and 40.4 dB without it, against 36.

# Model yield and detector noise

## Failure

The mc bench at tt (200 model chips, each at its own imbalance within 0.7 dB and 4.5 deg) gave a first percentile of band-minimum IRR of 29.2 dB against the specification's 36 dB, median 39.0 dB. The worst chips stopped after 12 to 21 steps, far from their best codes, at 25 to 31 dB. The same chips without det noise gave 39.8 dB.

## First reading and three attempts

We first took the miss for the decision noise of doc/notes/decision-budget.md, set by the output noise (265 to 293 nV/sqrt(Hz) against 120). Three attempts were run on the mc bench's own netlists of tt, the same 200 chips, with the detector noise and output filter scaled as each change would scale them:

| Attempt | Change | First percentile | Median |
|---|---|---|---|
| as built | 265 nV/sqrt(Hz), detector noise bandwidth as drawn | 29.2 dB | 39.0 dB |
| 1 | detector output filter twice as slow (noise bandwidth halved, settling doubled) | 30.2 dB | 40.4 dB |
| 2 | outamp and filter resistors halved, 208 nV/sqrt(Hz) (doc/notes/outamp-noise.md) | 30.2 dB | 40.3 dB |
| 3 | both | 33.9 dB | 41.2 dB |
| reference | output noise at the specification's 120 nV/sqrt(Hz) | 36.4 dB | 41.7 dB |

## Cause

The model's detector law was 2.3 times too flat against its noise term, and each chip's floor was drawn from an offset that never reaches a rectifier (doc/notes/model-detector-law.md). The attempts above ran on that model, so they measured its fault, not the channel's noise margin.

## Fix and result

With the law corrected, the law's spread fitted under mismatch, and det noise added to the residual before the law as seeded PWL values at each hold and compare (doc/notes/model-repeatability.md), the clean-clone CI run of commit d72d653 gave:

| Corner | First percentile with noise | Median with noise | First percentile without noise | Chips at a code end | CPU |
|---|---|---|---|---|---|
| tt | 39.4 dB | 42.0 dB | 40.4 dB | 0 | 344 s |
| slow_cold | 41.9 dB | 43.8 dB | 42.6 dB | 1 | 341 s |
| fast_hot | 39.3 dB | 42.4 dB | 40.9 dB | 2 | 345 s |

Every chip finished its search. The output noise is unchanged (279 nV/sqrt(Hz) at tt, 195 uV rms in phase and as much in quadrature at the detector input), so the yield row no longer waits for the output_noise row. Det noise costs 0.8 to 1.6 dB of the first percentile.

The CPU fell, although the bench now runs 20 more detector simulations, because each search's transient stops once done has risen and the last code has settled, where it ran on to 686 us before, and because the noise's PWL sources ramp with the clock edges and add no breakpoints of their own.

## Yield without noise

The mc bench calibrates each chip a second time without det noise, in the same session, and the project row model_band_yield_quiet holds its first percentile to the same 36 dB. The planted filter fault (Q-phase capacitors of sections 2 and 3 swapped) was judged on that row while model_band_yield missed without it. It is now judged on model_band_yield. In the CI runs of ce45488 and 743f2cc, with the old model, the fault took the first percentile to 18.7 to 20.3 dB with noise and 21.6 to 26.0 dB without it. In the CI run of d72d653 it took them to 21.4 to 25.5 dB with noise and 21.5 to 26.1 dB without, with 59 to 117 chips at a code end, and model_band_yield caught it.

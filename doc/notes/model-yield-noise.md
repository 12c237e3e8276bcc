# Model yield and detector noise

## Failure

The mc bench at tt (200 model chips, each at its own imbalance within 0.7 dB and 4.5 deg) gave a first percentile of band-minimum IRR of 29.2 dB against the specification's 36 dB, median 39.0 dB. The worst chips stopped after 12 to 21 steps, far from their best codes, at 25 to 31 dB.

## Cause

Each chip's det carries noise sized from `.noise` (an estimate, since devices are silent in a transient): the channel's output noise at 1 MHz times the square root of twice the detector's noise bandwidth gives the in-phase noise at the detector input, 195 uV rms at tt, one independent value a step. In the first amplitude pass, with the phase error still uncorrected, a code step moves det by 0.05 to 0.5 dB while this noise is 0.1 to 0.2 dB rms at the residual of a 30 dB channel, so a probe often reads as a rise and the axis stops early. The same chips without noise give 39.8 dB, so the miss is the decision noise that doc/notes/decision-budget.md describes, and the output_noise row (265 to 293 nV/sqrt(Hz) against 120) is its cause.

## Attempts

Each was run on the mc bench's own netlists of tt, the same 200 chips, with the detector noise and output filter scaled as the change would scale them:

| Attempt | Change | First percentile | Median |
|---|---|---|---|
| as built | 265 nV/sqrt(Hz), detector noise bandwidth as drawn | 29.2 dB | 39.0 dB |
| 1 | detector output filter twice as slow (noise bandwidth halved, settling doubled) | 30.2 dB | 40.4 dB |
| 2 | outamp and filter resistors halved, 208 nV/sqrt(Hz) (doc/notes/outamp-noise.md) | 30.2 dB | 40.3 dB |
| 3 | both | 33.9 dB | 41.2 dB |
| reference | output noise at the specification's 120 nV/sqrt(Hz) | 36.4 dB | 41.7 dB |

None meets 36 dB. Only the output noise at its own limit does, so the yield row stays pending with the output_noise row, and the circuit work that lowers the output noise is what will close both. Attempt 1 also breaks the detector's 4 us settling row.

## Yield without noise

The mc bench calibrates each chip a second time without det noise, in the same session, and the project row model_band_yield_quiet holds its first percentile to the same 36 dB. In the CI runs of commits ce45488 and 743f2cc the chips gave 27.0 to 28.8 dB with noise (doc/notes/model-repeatability.md) and 39.5 to 41.4 dB without it over the three corners. The planted filter fault is judged on the quiet row, because model_band_yield misses without it. In the fault copies of both runs the first percentile fell to 18.7 to 20.3 dB with noise and to 21.6 to 26.0 dB without it, and 8 to 56 chips ended at a code end.

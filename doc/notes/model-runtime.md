# Run time of the model's block simulations

The model and mc benches take the channel model's parameters from block simulations on transistors at each corner: the chain's .ac at every code bit and at mid-code, six mid-code .ac samples under the kit's mismatch, the detector's transfer (logdet_tf.sp), 20 detector laws under mismatch (logdet_law.sp), the holdcmp decision threshold, the output noise and the sigmas of a DAC unit and a comparator pair. mc then runs its 400 searches in one ngspice run. Both benches print the CPU of each stage as `NAME_cpu_s`, next to `blocks_cpu_s` and `cpu_s`.

## What was changed

- **Samples in one run.** The 20 detector laws and the six chain samples each run in one ngspice run, every sample's circuit sourced in turn with its own mismatch header. ngspice reseeds its generator from each circuit's `.option seed` when it reads the circuit, so every sample gets exactly the draw it had in a run of its own. The 20 laws printed the same det levels to every digit at tt and slow_cold. Reading the kit and loading its OSDI models takes about 0.7 s a run, against 11 s for a law's transient, so this saves little by itself.
- **KLU in the chain's .ac.** The .ac decks start from nodesets of the quiet operating point and use KLU. The operating point that gives the nodesets keeps the default solver, because it needs source stepping or the transient fallback, which failed with KLU at slow_cold (doc/notes/cal-klu-operating-point.md). Responses agree with the default solver's within 1e-8.
- **No gmin stepping in the quiet operating point.** Both gmin stepping methods failed on the quiet chain at every corner before source stepping (tt, fast_hot) or the transient fallback (slow_cold) found it. With `gminsteps=0` the operating point took 3 s instead of 19 s at tt, and its node voltages and the nodesets written from them were the same.
- **Threshold alone from holdcmp_tb.sp.** The model reads only `decision_error_mv`, so its copy of the deck leaves out the 169 us step sequence, which holdcmp's own bench still runs. The thresholds were the same at tt and slow_cold.
- **Noise from nodesets.** The .noise deck starts from the chain's nodesets instead of source stepping. `out_noise_nv` read the same at tt and 265.304 against 265.303 nV/rtHz at slow_cold.

## Figures

CPU of each stage of mc at tt, in seconds, on one thread each. Both runs shared the machine with other simulations, and the nominal detector deck, which did not change, took 84 s in the first and 64 s in the second, so the load was not the same.

| Stage | Before | After |
| --- | --- | --- |
| Chain, operating point and 13 settings | 87 | 24 |
| Chain, 6 mismatch samples | 44 | 15 |
| Detector transfer | 84 | 64 |
| Detector laws, 20 mismatch samples | 212 | 168 |
| holdcmp threshold | 114 | 47 |
| Output noise | 25 | 4 |
| DAC unit and pair sigma | 1 | 1 |
| Searches, 400 | 174 | 156 |
| Block simulations | 567 | 324 |
| Whole bench | 741 | 480 |

The model bench runs three of these stages (chain, detector transfer, holdcmp threshold). They took 130 s at tt after the change, against 285 s for the same three in the mc run before it. Its figures at tt were `irr_gap_db` 0.073, `same_code_gap_db` 0.073 and `nine_code_gap_db` 0.123, with the model and the transistors both at codes (25, 6). We did not rerun the model bench as it was before the change.

The first percentiles with and without det noise are the same at every corner, and so is every figure of the detector laws and sigmas, apart from the noise at slow_cold in its sixth digit.

| Corner | irr_band_p1_db | quiet_irr_band_p1_db | cpu_s before | cpu_s after |
| --- | --- | --- | --- | --- |
| tt | 39.380 | 40.440 | 741 | 480 |
| slow_cold | 41.865 | 42.640 | 742 | 465 |
| fast_hot | 39.266 | 40.898 | 747 | 569 |

Every chip of the 400 searches ended at the same codes with the same band IRR at every corner. At each corner we reran the earlier run's deck with the fixed allocation fill (doc/notes/model-repeatability.md) and compared it with the new bench's: the same number of steps for every chip, and 7 (tt), 17 (slow_cold) and 9 (fast_hot) lines that differed in the last printed digit of the IRR at 1 MHz. The chain's responses with KLU differ from the default solver's in the ninth digit of the model's parameters, which is where the last digits come from.

The fast_hot run after the change shared the machine with more simulations than the other two, and its nominal detector deck took 92 s.

## What was not changed

The detector laws are now the largest stage, and each is a transient bound by device evaluation (2824 time points, 10415 Newton iterations, 86% of the time in loading the matrix). We tried `reltol=1e-3` in place of 1e-4 on all 20 samples at tt: a law took 7 s instead of 11.5 s, but det moved by up to 3 mV and one sample's fit fell with the input, so the tolerance stays. Sample counts, the law's time step and level schedule, and the searches are unchanged.

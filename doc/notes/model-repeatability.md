# Model: a chip that decides differently from run to run

## Failure

The two clean-clone CI runs of commits ce45488 and 743f2cc wrote the same 200-chip decks at every corner, apart from the library path and a change to the control lines after each transient (the steps of a search still running at the stop). Of the 600 chips with det noise, two ended at other codes: chip 90 at tt at (10, 16) and 33.4 dB in the first run and at (11, 1) and 27.5 dB in the second, and chip 99 at slow_cold at (14, 6) and (11, 6). Chip 90 is the second lowest at tt in the second run, so tt's first percentile moved from 28.8 to 27.5 dB. The chips without noise, and every transistor figure, were the same in both runs. In the fault copies the quiet first percentile at slow_cold was 21.62 and 21.67 dB.

## What was found

Rerunning the second run's own tt deck (mc.sp and its netlists and libraries, unchanged) gave chip 90 at (10, 16) again, with 4129 time points against 4121 in the CI run. Seven such reruns, six of them side by side on a loaded machine, printed the same 400 result lines to the digit, and so did chip 90 run alone three times and after chip 89. The same deck therefore does not always give the same transient. The change in the control lines comes after each transient and is not the cause. The noise of a chip is one independent value a step, and its decisions near the minimum are close to the comparator's threshold, so a small difference in the time points can turn one decision and then the rest of the search. Where the difference enters (the d_cosim library, the trrandom source, or memory that ngspice reads before it is written) was not found, and the reruns outside CI did not show it again.

## Effect

model_band_yield is missed in both runs (27.0 to 28.8 dB against 36) and stands on the pending list. model_band_yield_quiet (39.5 to 41.4 dB) did not change. The figures of the noisy chips are good to about a dB at their first percentile, and we quote both runs.

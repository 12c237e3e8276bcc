# Model: a chip that decides differently from run to run

## Failure

The two clean-clone CI runs of commits ce45488 and 743f2cc wrote the same 200-chip decks at every corner, apart from the library path and a change to the control lines after each transient. Of the 600 chips with det noise, two ended at other codes: chip 90 at tt at (10, 16) and 33.4 dB in the first run and at (11, 1) and 27.5 dB in the second, and chip 99 at slow_cold at (14, 6) and (11, 6). The chips without noise, and every transistor figure, were the same in both runs. Rerunning the second run's tt deck seven times outside CI gave chip 90 at (10, 16) each time, with 4129 time points against 4121 in CI.

## Cause

det noise came from a `trrandom` source, one value per 8 us step, added to det after the detector's filter. Its value changed 2 us after each rising edge, so the compare of one step and the hold of the next shared one value and consecutive decisions were correlated, where the transistor's det, sampled 4 us apart through a 290 kHz noise bandwidth, is independent. With the noise at 2.3 times its right size (doc/notes/model-detector-law.md), many decisions lay within the noise of the threshold, and a small difference in the time points ngspice took could turn one of them and then the rest of the search. Where that difference entered was not found.

## Fix

The bench now writes the noise itself. For each chip a generator seeded by the chip's number draws one in-phase and one quadrature value for every clock edge, sigma N sqrt(2B) each, from the output noise density N (.noise) and the detector's noise bandwidth B (logdet_tf) at the corner. Two PWL sources add them to the residual before the detector's law. Each value ramps in with the clock edge before its own, after the hold or compare there has sampled, so it has settled through the detector's filter for 4 us when it is sampled and adds no breakpoint of its own. Only the sampled values matter, and they no longer depend on the time steps.

## Check

At tt the mc bench's deck (400 searches, 200 chips with noise and the same chips without it) printed the same 400 result lines in the bench's own run and in two reruns of its deck side by side, to every digit. The two clean-clone CI runs of commits d72d653 and 6b3280d, whose decks were the same apart from the library path, gave the same 400 lines at tt too, and the same first percentiles at every corner.

## Still open

The noise was not the only cause. Between those two CI runs, two noisy chips at fast_hot ended at other codes (chip 121 at (3, 12) and (5, 12), chip 140 at (23, 25) and (24, 25), both above 41 dB in either run), and one at slow_cold took another number of steps to the same codes. Rerun twice outside CI, from two folders, the fast_hot deck gave the first run's codes for both chips, but three chips without noise took other numbers of steps (24 against 34, for example) to the same codes. So the same deck, with no noise at all, can still take other decisions from run to run, and only in CI, on a loaded machine, have codes changed. A likely way in is a tie at the det quantiser: near its minimum a search compares levels that differ by less than the quantiser's 18 uV step, and two poles of the detector's filter leave about 0.1% of each step unsettled at the compare, so a small change in the time points can move one reading across a step. Where the run-to-run change itself comes from (the d_cosim library, ngspice's event handling, or memory read before it is written) was not found. The first percentiles, which the rows judge, did not change.

## Uninitialised output storage in d_cosim

ngspice's d_cosim code model compares each new value of an output with XSPICE's rotating output storage before it schedules a change. That storage is grown by a realloc and never initialised, so where the memory happens to hold the new state already, the output's first change is not driven. Whether it is depends on what the allocator hands back, which can change with the environment, the folder and the load on the machine. The fault lies in ngspice's d_cosim and digital code models, not in the RTL or in the model's decks. We did not run valgrind here.

We reran the fast_hot deck of the mc bench (400 searches) exactly as the bench wrote it, each run in a folder of its own, and compared the 400 result lines:

| Run | Lines that differ from the bench's run | Lines that differ from MALLOC_PERTURB_=165 |
| --- | --- | --- |
| Rerun, plain | 0 | 1 |
| Address-space randomisation off (`setarch -R`) | 0 | 1 |
| MALLOC_PERTURB_=165 | 1 | 0 |
| MALLOC_PERTURB_=90 | 1 | 0 |
| MALLOC_PERTURB_=165, another folder | 1 | 0 |

The one line is chip 120 with det noise, which reached the same codes (24, 28) and the same IRR in 27 steps in the plain runs and in 29 steps in every run with the allocator's fill set. The two fill bytes gave the same lines, so the result does not depend on the byte chosen. We take it that in the plain runs the storage came from fresh, zeroed memory, which reads as a low output, so a first change to low went undriven, and that with a fill byte set the stored value matches neither state.

The tt and slow_cold decks of the same run showed the same kind of change. Rerun with `MALLOC_PERTURB_=165`, chip 162 at tt with det noise took 33 steps instead of 29 to the same codes (9, 5). At slow_cold two chips without det noise did so, chip 88 (24 steps instead of 28) and chip 116 (24 instead of 22). Every other line was the same.

## Workaround

Every ngspice run of the model code that loads d_cosim runs with `MALLOC_PERTURB_=165` in its environment (`model.environment()` in tools/model.py). That covers the model's searches and codes runs, and the calibration bench's search, which holds the same d_cosim logic (the transistor search of the model bench among them). glibc then fills the memory it hands out and takes back with a fixed pattern, so the same deck gives the same decisions in every run and folder. Two runs of the fast_hot deck with the workaround, from two different folders, gave the same 400 lines. The five reruns took 140 to 175 s of CPU each, with and without the fill, on a machine shared with other simulations.

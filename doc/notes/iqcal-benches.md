# Calibration logic benches

iqcal is checked at register level by two Icarus Verilog benches, which need no corner. The self-checking testbench drives the search against a real-number model of det and feeds `fell` back as holdcmp does. The reset test counts unknown outputs. Both are command benches of the channel's configuration (`rtl` and `reset`) and run in a few seconds.

## States of the search

FIRST_DOWN, which judged the -1 probe, was handled exactly like RUN. We folded it in. START at the top code and RETURN now go to RUN with `down` set, and the state list is START, FIRST_UP, RETURN, RUN and FINISHED. Verilator's lint stays clean.

## Self-checking testbench

The hold keeps det of the codes that a rising clock edge replaces, and at the falling edge `fell` is set when det of the new codes lies below the held level by more than the comparator offset. This is the timing of the channel, one step a clock.

| Model | det | Cases |
| --- | --- | --- |
| Bowl | 15 mV/dB on an image that adds 2 mV a code in amplitude and 1.5 mV a code in phase in quadrature, 0.3 mV floor | minimum at every code pair, 1024 |
| Tilted bowl | as the bowl, 1 mV a code on both axes, with a cross term 0.37 da dp | minimum at every code pair, 1024 |
| Flat bottom | the bowl, with 2, 3 or 6 codes of equal det on each axis | 88 |
| Offset | 1 mV steps within 1, 2 or 4 codes of the minimum, 6 mV steps beyond, comparator offset 2 mV | 96 |
| Reset in mid-search | the bowl with its minimum at 27, 4, reset at clock 3, 12, 25 or 33 | 4 |

Every case expects final codes that follow from the search rule alone:

- The bowl and the tilted bowl end on their minimum. The tilt moves the first amplitude pass by at most 3 codes and the phase pass by at most 1, and the second round corrects both. The cross term never gives two neighbours equal det.
- A flat bottom ends on the flat code nearest mid-code on each axis, because an equal det reads as a rise and the first flat code met is kept.
- With the offset, a step of 1 mV reads as a rise, so each axis ends on the code of the shallow span nearest mid-code.

Checks, each counted once where it applies:

| Check | Passes when |
| --- | --- |
| Axis order | the moves form four runs, amplitude, phase, amplitude, phase, and never move both codes at one edge |
| Reversal | a first +1 probe that did not fall is followed by a return to the start code and a -1 probe |
| Code end | every move is one code, a pass that falls into code 0 or 31 ends there, and a pass that starts at 31 probes downwards |
| Final codes | the codes at done equal the expected pair |
| Done | done is asserted within 200 clocks |
| Frozen | codes and done hold for 12 clocks after done while `fell` toggles |
| Reset | both codes are at 16 and done is low 1 ns after reset is asserted and after a clock under reset |

The testbench prints a line for each failed check and the count as `failures = N`. The script fails when the compiler or simulator does, when the count is missing, or when it differs from the number of listed failures. A watchdog of one million clocks stops a testbench that hangs.

We checked that the testbench sees a broken search by running it on edited copies of iqcal:

| Edit | Failed checks |
| --- | --- |
| FIRST_UP ends the axis at the best code when the +1 probe did not fall (the planted fault search_no_reverse) | 8656 (6789 reversal, 1867 final codes) |
| RUN never stops at a code end | 268 code end |
| Phase trimmed first | 2236 axis order |
| FINISHED restarts the search | 2236 frozen |
| Reset only synchronous | 4 reset |
| RUN ends on the code that rose instead of the best code | 2228 final codes |
| START at code 31 ends the axis instead of probing downwards | 126 (103 axis order, 22 final codes, 1 code end) |

## Reset test

Reset and the clock are driven from time 0 by nonblocking assignments, so the step of rst_n from unknown to low reaches the flip-flops as an edge. `fell` is unknown while reset is asserted and follows a fixed 16-bit LFSR sequence once it is released. The test holds reset for 4 clocks, runs 12 clocks, asserts reset again in mid-search for 3 clocks, and runs 200 clocks to done and beyond. It prints every output bit twice a clock (476 samples), and `benches/reset.py` counts the bits at X or Z. The design gives 0.

The tests compile the reset test against copies of iqcal with done (72 unknown bits) or amp_code (2200) left out of the reset, and a reset made synchronous gave 11. Leaving out `best` gives 0, because `best` is written before it reaches an output.

## Transistor calibration after the fold

We reran the calibration bench at tt on the extracted core with the folded logic built by Verilator. All four imbalances gave the same codes, step counts and figures as the clean-clone CI run behind the Results section, to the last printed digit. The fold leaves every transition in place, so this was expected.

| Imbalance | amp_code | phase_code | Steps | irr_1mhz_db | irr_band_db |
| --- | --- | --- | --- | --- | --- |
| +0.5 dB, +3 deg | 25 | 6 | 30 | 58.87 | 41.49 |
| +0.5 dB, -3 deg | 25 | 26 | 26 | 58.17 | 41.39 |
| -0.5 dB, +3 deg | 5 | 6 | 36 | 58.69 | 41.42 |
| -0.5 dB, -3 deg | 5 | 26 | 34 | 59.19 | 41.35 |

# Run time of the calibration bench

The bench prints `cpu_s` (all of its ngspice runs), `tran_cpu_s` (the calibration transient) and `ac_cpu_s` (the operating point and the .ac runs); the tone runs take the rest. Each ngspice run uses one thread.

## The charge tolerance

CI must finish within 120 minutes on a machine with two cores, and twenty calibration transients are most of it. We reran the transient of the tt calibration at +3 deg and +0.5 dB from the deck of the clean-clone CI run of ddc32f9, one setting changed at a time, one thread each, all on one loaded machine. The rows compare with each other, not with CI.

| Setting | Accepted points | Rejected | CPU | Codes, done at |
|---|---|---|---|---|
| as in that bench (trap, reltol 1e-3, chgtol 1e-16, step limit 20 ns) | 43723 | 14208 | 885 s | (25, 6), 272 us |
| step limit 40 ns | 40872 | 16224 | 875 s | (25, 6), 272 us |
| step limit 50 ns | 40798 | 16490 | 900 s | (25, 6), 272 us |
| chgtol 1e-15 | 31510 | 9044 | 609 s | (25, 6), 272 us |
| chgtol 1e-14, ngspice's default | 22621 | 4774 | 429 s | (25, 6), 272 us |
| default chgtol again, on a lighter load | 22621 | 4774 | 424 s | (25, 6), 272 us |
| default chgtol, step limit 40 ns | 18400 | 5732 | 414 s | (25, 6), 288 us, two steps more |
| default chgtol, step limit 80 ns | 2263 | 922 | 55 s | stopped at 35 us, unfinished |
| gear, default chgtol | 15715 | 4677 | 344 s | (25, 15), a wrong calibration |
| holdcmp resetting after each decision (slow reset edge), default chgtol | 23541 | 5154 | 698 s, on a machine running 8 to 10 simulations | (25, 6), 272 us |
| holdcmp resuming tracking on its decision, default chgtol, KLU | 21898 | 4331 | 665 s, 94608 Newton iterations, on a machine running 8 to 10 simulations | (25, 6), 30 steps |
| the same with the default solver | 21895 | 4319 | 854 s, 94532 Newton iterations, in a CI run on 8 loaded cores | (25, 6), 30 steps |

At the default tolerance the latched StrongARM of holdcmp jumped state at slow_cold. A StrongARM reset 15 to 20 ns after each decision, with the output latch holding fell, was tried in three forms and withdrawn (doc/notes/holdcmp-strongarm-reset.md). The jump came where the slow edge of the track delay crossed its first inverter's threshold, and holdcmp now resumes tracking on the StrongARM's decision and has no slow edge (doc/notes/holdcmp-self-timed-track.md). gear and a longer step limit each changed a decision and stay out.

ngspice's times in these logs are elapsed times, so they move with the load, but the device evaluation per Newton iteration does not depend on the solver or the tolerance. In the three logs of the tt search above at +0.5 dB and +3 deg (1e-16 with KLU in the CI run of dca92de, the default with and without KLU) it took 7.6 to 7.8 ms an iteration. Counted that way the default tolerance takes 0.51 of the time at 1e-16 with KLU and 0.58 without KLU, whose factorisation takes 2.2 ms an iteration against 1.1 ms.

The bench writes every compare of the search to cal_decisions.csv, and `python3 tools/decisions.py FIRST SECOND` names the first compare at which two searches differ. We compared the searches of a CI run at the default tolerance (commit 08b8a97, 8 cores, stopped after 41 minutes, when its fast_hot searches were read) with the same searches run alone at 1e-16 from the kit headers and netlists that `signoff sim` writes, both with the StrongARM reset after each decision (sharp edge):

| Calibration | Compares, default / 1e-16 | First compare that differs | Codes at the default | Closest det step |
|---|---|---|---|---|
| fast_hot, +0.5 dB, +3 deg | 29 / 33 | 20, det -50.5 mV read as a rise | (25, 10), 40.08 dB | 0.031 mV |
| fast_hot, -0.5 dB, +3 deg | 33 / 37 | 24, det -50.4 mV read as a rise | (5, 10), 40.17 dB | 1.39 mV |
| fast_hot, +0.5 dB, -3 deg | 26 / 27 | 4, det -8.0 mV read as a rise | (25, 25), 54.63 dB | 4.82 mV |
| fast_hot, -0.5 dB, -3 deg | 37 / 37 | none | (5, 26) | 1.00 mV |
| tt, seed 1 | 33 / 33 | none | (25, 6), 58.07 dB | 0.30 mV |
| tt, seed 2 | 30 / 30 | none | (25, 7), 57.33 dB | 1.94 mV |

None of the changed decisions was a tie: the preamplifier put 0.24 to 0.51 V on the StrongARM's input and the decision came out reversed. In the same run the tt search at +0.5 dB and +3 deg and the slow_cold search at -0.5 dB and -3 deg stopped on 'timestep too small' at 204.016 and 204.018 us, at the StrongARM's reset. The other eleven pairs were not compared, because their 1e-16 runs had not finished when the run was stopped. Before the reset edge was sharpened, the slow_cold search at -0.5 dB and -3 deg took the same 34 decisions at both tolerances, and the slow_cold search at -0.5 dB and +3 deg stopped at its reset at the default tolerance.

With the early reset the default tolerance was therefore not adopted, and the transient stayed at chgtol=1e-16 with holdcmp's StrongARM latched through the low half. The first table's tt rows were measured with that holdcmp, apart from the last three.

## The default tolerance, with holdcmp tracking on its decision

holdcmp now resumes tracking on the StrongARM's decision and has no slow edge (doc/notes/holdcmp-self-timed-track.md). We compared the seventeen searches of the clean-clone CI run of aef2c44 (default tolerance, default solver) with the same searches run alone at chgtol=1e-16 with KLU, from the kit headers and netlists that `signoff sim` writes, compare by compare:

| Calibration | Transient runs | Codes, steps | Compares | Against 1e-16 |
|---|---|---|---|---|
| tt, +0.5 dB, +3 deg | 1 | (25, 6), 30 | 31 | same, and the same as the holdcmp before this change at 1e-16 (CI run of dca92de) |
| tt, -0.5 dB, +3 deg | 1 | (5, 6), 36 | 37 | same |
| tt, +0.5 dB, -3 deg | 1 | (25, 26), 26 | 27 | same as the holdcmp before this change at 1e-16 (CI run of dca92de); its own 1e-16 run was stopped |
| tt, -0.5 dB, -3 deg | 1 | (5, 26), 34 | 35 | same |
| slow_cold, +0.5 dB, +3 deg | 1 | (26, 6), 33 | 34 | same |
| slow_cold, -0.5 dB, +3 deg | 1 | (6, 6), 35 | 36 | from compare 13, a tie (below) |
| slow_cold, +0.5 dB, -3 deg | 1 | (26, 26), 27 | 28 | same |
| slow_cold, -0.5 dB, -3 deg | 1 | (6, 26), 33 | 34 | same, and the same as the holdcmp before this change at 1e-16 |
| fast_hot, +0.5 dB, +3 deg | 2 | (25, 6), 32 | 33 | ran at 1e-16, same as the separate run |
| fast_hot, -0.5 dB, +3 deg | 2 | (5, 6), 36 | 37 | ran at 1e-16, same as the separate run |
| fast_hot, +0.5 dB, -3 deg | 1 | (25, 26), 26 | 27 | same |
| fast_hot, -0.5 dB, -3 deg | 1 | (5, 26), 36 | 37 | same |
| tt, seed 1 | 1 | (25, 6), 32 | 33 | same |
| tt, seed 2 | 1 | (25, 7), 29 | 30 | same |
| tt, seed 3 | 2 | (25, 7), 31 | 32 | ran at 1e-16, same as the separate run |
| tt, seed 4 | 1 | (25, 6), 30 | 31 | same |
| tt, seed 5 | 1 | (26, 7), 30 | 31 | same |

Three searches (two at fast_hot and seed 3) and the model bench's own search at fast_hot stopped on 'timestep too small' at a rising clock edge and ran again at 1e-16 (`tran_tries = 2`); the three calibrations took the same decisions as the separate runs at 1e-16. No search read a decision other than the one the StrongARM took (`latch_changes` 0 in all seventeen). tt at +0.5 dB and -3 deg was compared with the holdcmp before this change at 1e-16 only, because its own run at 1e-16 was stopped to free the machine. The mismatch seeds are new chips, since the kit's draws moved with the devices removed from holdcmp. At slow_cold, -0.5 dB and +3 deg the two runs parted at compare 13. det had risen by 1.89 mV in the CI run and by 1.08 mV at 1e-16, and the preamplifier put -4.9 and +10.4 mV on the StrongARM, which read "rose" and "fell". That is a tie within the decision error of the plan (about 3 mV at 3 sigma), and det itself differs by up to 0.8 mV between the two runs in the compares before it, which is reltol on a 0.5 V node. The CI run decided right (det rose). Both runs then ended at (6, 6) in 35 steps. The same search with KLU at the default tolerance took every decision as at 1e-16, so the difference comes with the solver rather than the tolerance.

## Where the transient spends its time

We profiled the calibration transient of the first channel at tt (+3 deg, +0.5 dB) with `rusage all` over its first 40 and 62 us, on a machine loaded with five other simulations. The circuit is about 2700 equations: 350 PSP transistors, 228 rppd resistors in the r3_cmc model and 242 wire-load capacitors.

| Run, first 40 us | Time points | Rejected | Newton iterations | CPU |
| --- | --- | --- | --- | --- |
| As in the bench | 3787 | 645 | 14331 | 92 s |
| Tone amplitude 0 | 2811 | 249 | 9232 | 65 s |
| Clock held low | 3252 | 439 | 12348 | 83 s |
| Step limit 40 ns | 3361 | 844 | 14848 | 101 s |
| Step limit 80 ns | 3339 | 915 | 15017 | 102 s |

- The 20 ns step limit alone forces 2000 of the 3787 points. The limiter edges of logdet under the tone add about 1000, and the holdcmp clock about 500.
- A longer step limit gives fewer accepted points but more rejected ones, and no gain. The truncation error sets the step there, at the tightened trtol that ngspice holds with XSPICE devices in the deck.
- Device evaluation is about three quarters of the CPU, and each point needs 3.8 Newton iterations.
- `xtrtol=2` cut the first 62 us from 6140 to 4976 points (18% less CPU). We did not adopt it, because the decisions of the first amplitude pass differ on det by well under 1 mV and a run with the looser tolerance would have to show the same codes at every corner.
- The operating point at the start took 2600 Newton iterations (source stepping, about 16 s).

## What was cut

- **Neighbour operating points.** The .ac deck started every code from nodesets of the calibrated operating point, including the code pins and the switch-driver outputs. Those nodesets held the switch gates at the calibrated code, so every neighbour fell back to source stepping (17 to 25 s) or the transient fallback at slow_cold (32 to 46 s). Without them every neighbour converges by plain Newton in 2 to 3 s (doc/notes/iqi-operating-point.md). The first run of this change at tt took `ac_cpu_s` from 259 s to the figure in the CI run.
- **Reset release.** det is within 0.5 mV of its level 20 us after the tone starts at tt, so the logic now starts at 30 us instead of 46 us, two steps earlier. The clock and the tone keep their phase.
- **The extracted core.** Magic leaves the body of every rppd as a net of its own, held to ground by 1e15 Ohm, 182 nets in the core. That conductance lies below ngspice's pivot threshold: with it the first 6 us of the transient took 211 s, 157 s of them in matrix factorisation, against 34 s on the schematic. The channel now simulates a prepared extraction (tools/prepare_extracted.py) that holds those nets by 1 GOhm, far above their impedance at 1 MHz, keeps every capacitor of 0.01 fF or more, and folds the per-finger transistors back into multi-finger devices (121 to 31 in the op-amp, 160 to 80 in the DAC). The same 6 us then took 53 s. Without folding it took 80 s.

- **Tone runs.** Each wanted tone ran first with trap at a step limit of 1/50 of its period, then gear at 1/50, then gear at 2 ns. In the clean-clone CI run below, the first two stopped on 'timestep too small' in most runs, and the tones took 59 to 396 s of a bench's CPU. We reran ten of those tone decks (0.5, 1 and 2 MHz at each corner) from the CI run's folders, circuit unchanged: at 1/100 of the period nine finished, in 22 to 53 s each, and at 1/200 the three 0.5 MHz decks finished, among them the one that 1/100 did not, in 25 to 29 s. With `trtol=1` at 1/50 two of ten did not finish. The bench now tries trap at 1/100, then trap at 1/200, then gear at 2 ns.

## What was added

- **chgtol.** The calibration transient runs with `chgtol=1e-16`, because the default let the latched StrongARM jump state at slow_cold (doc/notes/cal-latch-jump.md). At slow_cold its four runs took 759 to 981 s of transient CPU, with five to ten simulations on the machine, against 603 to 681 s in the CI run without it.
- **The extracted DAC.** At tt with +3 deg and +0.5 dB, with chgtol and both blocks of the core extracted, the transient took 1126 s for 30 steps, with five to ten simulations on the machine, against 675 s for 32 steps in the CI run (op-amp extracted, no chgtol, eight simulations).
- **The first operating point.** The transient now starts from nodesets of the quiet channel (doc/notes/iqi-operating-point.md); that operating point runs once, before the transient, in place of the stepping at its first point.

- **KLU.** The calibration transient uses ngspice's KLU solver (`.options klu`). KLU refuses a nodeset on a node that only a voltage source and a kit resistor touch, so the four mixer source nodes get none; their sources hold them anyway. In a first clean-clone CI run KLU also served the operating points, the .ac decks and the tone runs. Every one of the 17 calibration transients (three corners, four imbalances, five mismatch seeds at tt) then ended at the same codes after the same number of steps as in the CI run of 743f2cc, and every calibration that finished gave the same figures to the printed digit. But at slow_cold the operating point at the frozen codes of -3 deg and -0.5 dB failed (gmin and source stepping failed, then the transient fallback stopped on 'timestep too small'), and so did the model bench's and the 200-seed bench's quiet operating point of the chain. Both converge with the default solver. KLU therefore serves the transient alone. Rerun from one tt folder, the .ac deck took 13.7 s with KLU against 26.2 s and a 1 MHz tone 26.6 s against 32.6 s, with the same results within 1e-8, so the operating points, .ac and tones give up about 20 s a bench. Device evaluation is about 80% of the transient's time, so KLU can shorten only the rest of it. No like-for-like run of a whole transient without KLU was made. The .ac deck and the tones have since gone back to KLU, with the default solver behind it (below).

## The .ac deck and the tones

After the search the bench runs two ngspice sessions at the frozen codes. The first starts from nodesets of the search's quiet operating point at mid-code (`cal_start_nodes.txt`), solves the operating point at the calibrated codes, prints its node voltages and the offset, and then runs every .ac sweep of the deck. The second runs the three wanted tones one after another, from nodesets of that operating point. Both use KLU. The .ac session is repeated with the default solver if it fails with KLU. Without the quiet operating point's file the frozen codes first get an operating point of their own by source stepping, as before.

Each tone starts with trap at a step limit of 10 ns or 1/100 of its period, whichever is shorter (10, 10 and 5 ns). A tone that stops goes on alone to half that step, then to gear at 2 ns. If a tone fails all three, the chain is repeated with the default solver, and a KLU session in which no tone gets past its operating point goes to the default solver at once. A tone that fails every setting fails the bench. The session's log is split per tone at echo markers, so a failure is charged to its own tone.

Each tone settles for 6 us before its four measured periods, against 12 us before. The filter starts with an offset that decays with a time constant near 2 us (doc/notes/ppf-settling.md), and at 6 us it would still leak into the tone, so the fit takes a constant, a linear and a quadratic term in time besides the tone (`tone_amplitude` with `drift_order=2`).

- **Operating points.** With the default solver every operating point of the .ac deck (21 of them: the calibrated one and one per code pair and sequence) took 2.5 to 3 s for about 13 Newton iterations. Nearly all of that is in loading the nodesets, because ngspice looks up the whole node list for each of the 657 nodesets at every iteration while they are held. With KLU the same operating point takes 0.5 s. The separate operating point at the frozen codes needed source stepping (2700 to 4400 iterations, 22 to 42 s); from the quiet nodesets it converges by plain Newton inside the .ac session.
- **Solver.** With KLU every tone took the same time points as with the default solver, to within 1%, and 15 to 30% less CPU for each Newton iteration. One session loads the kit once instead of three times.
- **0.5 MHz step.** At slow_cold the 0.5 MHz tone at 20 ns stopped on 'timestep too small' at 18.4 us after 50 s, and the 10 ns try finished. Where 20 ns finishes, 10 ns takes 25 to 60% more iterations. The shorter step raises the 0.5 MHz gain by 0.0023 dB, because the fit interpolates linearly between time points and reads about 0.002 dB low at 20 ns.
- **Settling.** Refitted on the waveforms from before the change, a plain fit moves the gains by the figures below when the window starts earlier. With the drift terms, 6 us moves them by 0.0022 dB at most (slow_cold, 2 MHz).

| Corner | Plain fit from 8 us | Plain fit from 10 us | Fit with drift from 6 us |
| --- | --- | --- | --- |
| tt | +0.0025, -0.0065, -0.0088 dB | +0.0007, -0.0016, -0.0022 dB | +0.0009, -0.0007, +0.0006 dB |
| slow_cold | +0.0010, -0.0157, -0.0145 dB | +0.0003, -0.0045, -0.0042 dB | -0.0004, +0.0008, +0.0022 dB |
| fast_hot | +0.0017, -0.0017, -0.0039 dB | +0.0004, -0.0004, -0.0008 dB | +0.0014, -0.0006, -0.0001 dB |

The figures are for 0.5, 1 and 2 MHz, against the plain fit from 12 us.

We measured both sessions by calling `measure_ac` from a script outside the bench on folders with the kit header and netlist that `signoff sim` writes for each corner, at +3 deg and +0.5 dB and the codes (25, 6) at tt and fast_hot and (26, 6) at slow_cold. The quiet operating point was run first, as in the search, and is not counted. Two or three of these runs were made at once, with four to six other ngspice runs on the 8 cores (load average 4 to 8.5). The Newton iterations of the tones do not depend on the load, and they fell from 20500 to 13800 at tt, from 25100 to 12400 at slow_cold (with the failed 20 ns try) and from 19600 to 14100 at fast_hot.

| Corner | Operating point and .ac CPU, before / after | Tone CPU, before / after | Tone gains 0.5, 1, 2 MHz, before | After |
| --- | --- | --- | --- | --- |
| tt | 83.1 / 13.8 s | 200.2 / 86.2 s | 12.4099, 11.9985, 12.0250 dB | 12.4131, 11.9978, 12.0256 dB |
| slow_cold | 103.4 / 17.1 s | 244.6 / 78.2 s | 12.4271, 12.1482, 12.1404 dB | 12.4267, 12.1490, 12.1426 dB |
| fast_hot | 73.1 / 13.3 s | 198.6 / 88.7 s | 12.3495, 11.7838, 11.7757 dB | 12.3531, 11.7832, 11.7756 dB |

Whole runs of the bench at tt (+3 deg, +0.5 dB, `signoff sim ... cal --corner tt --samples 0`, load average 8 to 9) reached the same codes after 30 steps before and after the change. They printed `ac_cpu_s` of 71.3 s and 16.1 s, and spent 158.0 s and 93.9 s on the tones, with 1265.7 s and 1220.5 s of transient. The offset check between the transient and the .ac deck passed in both.

Every .ac figure (`irr_1mhz_db`, `irr_band_db`, `neighbour_gap_db`, `gain_error_ac_db`, `irr_uncal_1mhz_db`, `irr_uncal_band_db`) agrees within 0.00001 dB at each corner, and the .ac offset stays below 0.01 uV. `gain_error_tone_db` moves with the 0.5 MHz gain, by up to 0.0037 dB.

The operating point and .ac now meet their 40 s. The tones, at 78 to 89 s, do not meet theirs. They need 3900 to 4600 Newton iterations at 0.5 MHz, 3200 to 3800 at 1 MHz and 5300 to 5700 at 2 MHz, at about 6 ms each on this machine, with the step limit set by the limiter edges. Two further cuts were measured and not adopted:

- A 10 ns limit at 2 MHz finished at tt with 6119 iterations instead of 9608 (12 us settling), but read 0.008 dB low, for the same interpolation reason as at 0.5 MHz.
- `vntol=1e-5 abstol=1e-10` saved 4.5% of the iterations of the 1 MHz tone.

## Figures

The clean-clone CI run of the version before these changes (op-amp extracted, DAC schematic; `.ci/run` with an empty HOME on 8 cores, the channel's and the core's sign-off side by side) took 54 minutes and 378 CPU minutes (user and system time of all processes). Its calibration benches took 702 to 1103 s of CPU each: 569 to 795 s of transient for 26 to 36 steps (21 to 23 s a step), 23 to 53 s of operating point and .ac, and the tones the rest.

The clean-clone CI run of the present version (core extracted, chgtol, tones at 1/100 and 1/200 of the period, transient from the quiet operating point) took 71 minutes and 490 CPU minutes (487.8 user, 1.9 system). Its seventeen calibration benches took 1077 to 1604 s of CPU each: 928 to 1365 s of transient for 26 to 36 steps (30 to 42 s a step, the transient time over its steps, with the quiet operating point before it included), 36 to 84 s of operating point and .ac, and 86 to 185 s of tones. A second clean-clone CI run of the same circuits and benches gave the same figures in 57 minutes and 406 CPU minutes, with the calibration benches at 865 to 1215 s of CPU (684 to 1054 s of transient, 72 to 200 s of tones): CPU seconds spread by about a quarter between runs on this machine. The aim of 600 s a calibration bench is met in neither run; the aim of 60 minutes for CI in one. By CPU time alone CI would fit its 120-minute limit on 4 to 5 cores (406 / 120 = 3.4, 490 / 120 = 4.1); no run with fewer cores was made.

The transient is now the whole of the gap. A step costs 1.4 to 1.8 times what it cost before the DAC extraction and chgtol went in; how that splits between them was not measured on one loaded machine. The cuts left are in "Where the transient spends its time" above: the 20 ns step limit, the limiter edges and xtrtol.

With the model benches (one transistor calibration and one 200-seed model run at each corner, and the filter fault rerunning the 200-seed bench at each corner) and the logic benches, the clean-clone CI run of commit ce45488 took 79 minutes and 545 CPU minutes (user time) on 8 cores, with the same calibration figures. Its seventeen calibration benches took 994 to 1304 s of CPU each, the three model benches 1178 to 1322 s and the three 200-seed benches 337 to 368 s. By CPU time alone that CI would fit its 120-minute limit on 5 cores; no run with fewer cores was made.

The clean-clone CI run of commit 743f2cc, with the same benches, took 78 minutes and 561 CPU minutes: calibration benches 948 to 1367 s, model benches 1298 to 1329 s and 200-seed benches 354 to 384 s of CPU each.

The clean-clone CI run of commit d72d653, with KLU in the calibration transient alone, the model's searches stopped at done and the same calibration figures, took 62 minutes and 420 CPU minutes (416.0 user, 3.6 system). Its seventeen calibration benches took 756 to 981 s of CPU each (590 to 796 s of transient, 21 to 25 s a step against 30 to 42 s in the run of the same circuits without KLU above), the three model benches 720 to 805 s and the three 200-seed benches 341 to 345 s. The aim of 600 s a calibration bench is still missed, and the aim of 60 minutes for CI by 2 minutes. By CPU time alone CI fits its 120-minute limit on 4 cores (420 / 120 = 3.5); no run with fewer cores was made.

## Two cores

The project's machines may have two cores, and CI must finish within 120 minutes there. That is still not met.

A two-core run of dca92de (`taskset -c 0,1 bash .ci/run` on a clean clone, transient at 1e-16 with KLU) was stopped after 38 minutes with one calibration bench finished (1281 s of CPU, 1172 s of it transient) and with the core's `iqi_dac_carry` at fast_hot stopped by signoff after 30 minutes. That bench runs on signoff's own extraction of the core, whose rppd bodies are nets held by 1e15 Ohm, and took 793 s of CPU alone at fast_hot on a loaded machine. At that rate the seventeen calibration benches alone need more than two and a half hours on two cores.

The clean-clone CI run of aef2c44 (8 cores, empty HOME, with calibration runs at low priority beside it, load average 17 to 19) took 97 minutes and was green (SIGNOFF OPEN for the channel with output_noise its one open row, SIGNOFF PASS for the drawn core, every planted fault caught). Its parts, in CPU:

| Part | Runs | CPU each | CPU-minutes |
|---|---|---|---|
| calibration benches, transient run once at the default tolerance | 14 | 744 to 1061 s of transient | |
| calibration benches whose transient stopped and ran again at 1e-16 | 3 | 1613 to 2146 s of transient | |
| calibration benches in all (quiet operating point, transient, .ac, tones) | 17 | 851 to 2268 s | 337 |
| operating points and .ac | 17 | 14 to 21 s | |
| quiet operating point and three tones | 17 | 89 to 109 s | |
| model benches (a transistor calibration each, fast_hot's run again at 1e-16) | 3 | 1082 to 1687 s | 64 |
| mc | 3 | 574 to 587 s | 29 |
| whole CI, user and system time of every process | | | 630 |

The load inflates these figures. Counted by Newton iterations at equal device evaluation (above), a transient at the default tolerance takes 0.58 of one at 1e-16 with KLU, and one that stops and runs again takes its lost part plus a whole run at 1e-16. With four of twenty transients run twice, as in this run, the twenty take about 0.72 of what they took at 1e-16 alone.

The rest would have to come from:

- the stop at the rising edge (doc/notes/holdcmp-self-timed-track.md), which costs a second transient in about one search of five and keeps KLU out of the first run, worth another 0.07 of the transient;
- the tones (89 to 109 s with the quiet operating point, against 40 s booked) and mc (574 to 587 s, against 250 s booked, and close to its own 600 s row on a loaded machine), as in the plan's table;
- the core's `iqi_dac_carry` on signoff's raw extraction (793 s at fast_hot alone), which the plan counts among the 25 CPU-minutes of everything else.

## With the closed-loop hold

holdcmp's preamplifier is closed through a feedback capacitor in the hold (doc/notes/holdcmp-settled-compare.md), and four mismatch calibrations at slow_cold joined the seventeen. The clean-clone CI run of eecf588 (8 cores, empty HOME, a quiet machine) took 51 minutes and 300 CPU-minutes (17799 s user, 177 s system) and was green: SIGNOFF OPEN for the channel with output_noise its one open row, SIGNOFF PASS for the drawn core, every planted fault caught.

| Part | Runs | CPU each | CPU-minutes |
|---|---|---|---|
| calibration benches, transient run once | 16 | 304 to 497 s of transient | |
| calibration benches whose transient stopped and ran again at 1e-16 | 5 | 660 to 832 s of transient | |
| calibration benches in all | 21 | 345 to 897 s | 181 |
| model benches | 3 | 443 to 790 s | 29 |
| mc | 3 | 219 to 225 s | 11 |
| whole CI, user and system time of every process | | | 300 |

On two cores these 300 CPU-minutes need at least 150 minutes, so CI still does not fit there. The stop at a clock edge still costs a second transient in about one search of four. It also stopped `holdcmp_tb` once, at slow_cold with seed 19, with the clock input at mid-swing (doc/notes/holdcmp-settled-compare.md), so it is not particular to the calibration deck.

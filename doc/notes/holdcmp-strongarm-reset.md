# holdcmp: a StrongARM reset after each decision, tried and withdrawn

## Failure

At ngspice's default charge tolerance the calibration at slow_cold with -0.5 dB and -3 deg ended at the right codes (6, 26) two steps earlier than at `chgtol=1e-16`. The calibration bench now writes every compare to cal_decisions.csv (det's step between hold and compare, the StrongARM's input o - vref, and fell 60 ns after the falling edge and just before the next rising edge, where the logic reads it). Compared step by step, the two runs parted at the fifth compare. det had fallen by 8.25 mV and the StrongARM decided "fell" in both runs, but at the default tolerance fell read "rose" at the next rising edge. The same happened again at the fourteenth compare of that run. Both searches still reached (6, 26), by luck.

The waveforms of that compare show the latch jump of "Calibration bench: a latch jump and a failed first operating point at slow_cold". The StrongARM had decided within 0.5 ns (o2 at 34 mV, o1 at 0.98 V) and stayed latched with sclk high. 114 ns after the falling edge, as the slow edge of the track delay (rc, rcb) began to move, one 2.1 ns step moved o1 to 0.09 V and o2 to 0.91 V, the other stable state, and the output latch followed. o moved by 5 mV in that step. o1, o2, d1 and d2 carry a few fF, so at the default charge tolerance the truncation-error test cannot see a volt on them, and a step that lands in the other state of a latched StrongARM is accepted. The StrongARM stays latched for the whole low half, through every edge of the track timing, because the NOR output latch is set by its outputs while they are apart.

## Attempts

The output latch is a NOR latch, so it can hold fell while the StrongARM is reset (o1 and o2 high, rst and set low). We clocked the StrongARM with sclk = NOR(ck, sfb), sfb being ck delayed and inverted, so that it reset soon after each decision and held no state through the quiet low half.

| Attempt | Reset after the falling edge | Result at the default tolerance |
|---|---|---|
| sfb from rcb of the track delay | about 120 ns at slow_cold | the jump came 8 ns before the reset, at the start of the same slow edge; four wrong reads, codes (13, 18) |
| sfb from its own RC (half of RDL, a quarter of CDL) through a 1 um inverter | 16 ns (tt) to 19 ns (slow_cold), slow edge | the case above took the same 34 decisions as the latched StrongARM at 1e-16, and tt at +0.5 dB, +3 deg ended at (25, 6) in 30 steps; but slow_cold at -0.5 dB, +3 deg stopped on 'timestep too small' 17.5 ns after a falling edge, in the slow reset |
| the same, sharpened by two minimum inverters | 16 to 19 ns, sharp edge | slow_cold at -0.5 dB, +3 deg finished with the 36 decisions of the slow-edge version at 1e-16; in CI, tt at +0.5 dB, +3 deg and slow_cold at -0.5 dB, -3 deg stopped at the reset (204.016 and 204.018 us), and three of four fast_hot searches reversed decisions (doc/notes/cal-runtime.md) |

The reversed decisions at fast_hot were no ties: det had fallen by 8 to 50 mV, the preamplifier put 0.24 to 0.51 V on the StrongARM's input, and fell read "rose" 60 ns after the edge. Two of those searches ended at phase code 10 instead of 6, with 40.1 and 40.2 dB at 1 MHz. The same searches at 1e-16 decided right. Where the wrong state came from (the StrongARM or the output latch at the reset) was not found.

With the slow-edge version holdcmp_tb met its rows on 20 seeds at tt and slow_cold (decision error -0.26 to +0.13 mV, no wrong or unsettled decision).

## Withdrawn

The transient therefore stays at chgtol=1e-16, and there the early reset costs more than it saves: in CI with the sharp-edge version the calibrations at tt (+0.5 dB, -3 deg) and slow_cold (+0.5 dB, -3 deg) took 1210 and 1224 s of transient CPU for 26 and 27 steps, against 590 to 796 s for 26 to 36 steps with the latched StrongARM in the CI run of d72d653. At 1e-16 the latched StrongARM has not jumped in any CI run, so holdcmp keeps it. The decision log stays in the bench, and the rows cal_decisions_held and cal_decisions_held_mismatch hold every decision of CI's calibrations to be read as it was taken.

## Since then

The jump came where the slow edge of the track delay's RC node crossed its inverter's threshold. holdcmp now resumes tracking on the StrongARM's decision instead of after the RC delay, keeps the StrongARM latched through the low half, and has no slow edge, and the calibration transient runs at the default charge tolerance (doc/notes/holdcmp-self-timed-track.md).

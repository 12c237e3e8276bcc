# holdcmp: the StrongARM reset once the latch holds the decision

## Failure

At ngspice's default charge tolerance the calibration at slow_cold with -0.5 dB and -3 deg ended at the right codes (6, 26) two steps earlier than at `chgtol=1e-16`. The calibration bench now writes every compare to cal_decisions.csv (det's step between hold and compare, the StrongARM's input o - vref, and fell 60 ns after the falling edge and just before the next rising edge, where the logic reads it). Compared step by step, the two runs parted at the fifth compare. det had fallen by 8.25 mV and the StrongARM decided "fell" in both runs, but at the default tolerance fell read "rose" at the next rising edge. The same happened again at the fourteenth compare of that run. Both searches still reached (6, 26), by luck.

The waveforms of that compare show the latch jump of "Calibration bench: a latch jump and a failed first operating point at slow_cold". The StrongARM had decided within 0.5 ns (o2 at 34 mV, o1 at 0.98 V) and stayed latched with sclk high. 114 ns after the falling edge, as the slow edge of the track delay (rc, rcb) began to move, one 2.1 ns step moved o1 to 0.09 V and o2 to 0.91 V, the other stable state, and the output latch followed. o moved by 5 mV in that step. o1, o2, d1 and d2 carry a few fF, so at the default charge tolerance the truncation-error test cannot see a volt on them, and a step that lands in the other state of a latched StrongARM is accepted. The old clocking kept the StrongARM latched for the whole low half, through every edge of the track timing, because the output latch was released whenever both StrongARM outputs were high.

## Fix

The output latch is a NOR latch, so it holds fell while the StrongARM is reset (o1 and o2 high, rst and set low). sclk is now NOR(ck, sfb), where sfb is ck delayed by RSF and CSF (half the resistor and a quarter of the capacitor of the track delay), inverted by an inverter with 1 um channels and sharpened by two minimum inverters. The StrongARM evaluates at the falling edge and resets 16 ns (tt) to 19 ns (slow_cold) later, long before the track timing moves, and holds no state through the quiet low half. Its decision takes well under a nanosecond for the preamplifier's output, which is 82 to 90 times the det step.

The first version drove the NOR gate straight from the 1 um inverter, so sclk fell over a few nanoseconds. At slow_cold with -0.5 dB and +3 deg its transient stopped on 'timestep too small' 17.5 ns after the second compare's falling edge, in the middle of that slow reset, at the default charge tolerance and again when rerun alone. The same case at 1e-16 finished. With the two minimum inverters the reset edge is as sharp as the other clock edges, and that case finished at the default tolerance, taking the same 36 decisions as the slow-edge version at 1e-16. The sharp edge did not end the stops, though. In the first CI runs of the sharpened version the tt calibration at +0.5 dB and +3 deg stopped on 'timestep too small' at 204.016 us and the slow_cold calibration at -0.5 dB and -3 deg at 204.018 us, each 16 to 18 ns after a falling clock edge, again at the StrongARM's reset. The cause inside the device models was not found.

A first attempt reset the StrongARM from rcb, about 120 ns after the falling edge at slow_cold. The jump came 8 ns before that reset, at the start of the same slow edge, and the run took four wrong reads and ended at (13, 18).

## Check

| Run, slow_cold, -0.5 dB, -3 deg | Compares | Latch changes | Codes | done |
|---|---|---|---|---|
| old clocking, chgtol 1e-16 | 34 | 0 | (6, 26) | 296 us |
| old clocking, default chgtol | 32 | 2 | (6, 26) | 280 us |
| reset from rcb, default chgtol | 19 | 4 | (13, 18) | 176 us |
| reset after 19 ns, slow reset edge, default chgtol | 34 | 0 | (6, 26) | 296 us |
| reset after 19 ns, slow reset edge, chgtol 1e-16 | 34 | 0 | (6, 26) | 296 us |

With the reset after the decision (slow edge) both tolerances took the same 34 decisions as the old clocking at 1e-16, step for step. At tt with +0.5 dB and +3 deg it ended at (25, 6) in 30 steps, as every earlier CI run did. The holdcmp_tb rows of the slow-edge version were met on 20 seeds at tt and slow_cold (decision error -0.26 to +0.13 mV), with no wrong or unsettled decision, and seven seeds at fast_hot gave the same; that run was stopped when the edge was sharpened. The seventeen calibrations of CI at both tolerances with the sharpened edge, and the holdcmp rows at the three corners, are in doc/notes/cal-runtime.md and the datasheet.

## The default tolerance stays out

With the sharpened reset we ran CI once more at the default tolerance, a stopped search being rerun at 1e-16. Besides the two stops above, three of the four fast_hot searches took wrong decisions. At compares where det fell by 8 to 50 mV and the preamplifier put 0.24 to 0.51 V on the StrongARM's input, fell read "rose" 60 ns after the edge, so either the StrongARM or the output latch at the reset went wrong. The same searches at 1e-16 decided right. Two of them ended at phase code 10 instead of 6, with 40.1 and 40.2 dB at 1 MHz, just above the specification's 40. The table is in doc/notes/cal-runtime.md. Where the wrong state comes from was not found.

The calibration transient therefore stays at chgtol=1e-16. The StrongARM's early reset stays too, because it removes the latched state that the jump needed, and the decision log (`cal.latch_changes`, rows cal_decisions_held and cal_decisions_held_mismatch) shows every decision read as it was taken.

# holdcmp: the compare follows det's path, not its settled step

## Failure

holdcmp's preamplifier ran open loop through the whole high half. Its output o, on 1 pF at a high impedance, integrated gm (x - stored level), so at the falling edge it held the integral of det's excursion over the 4 us, not det's step at the edge. After a code step det first rises for one to two microseconds and then settles. When it settles below the held level, the integral can still be positive, and the compare reads "rose".

We made the fault show in our own benches before changing the circuit:

- `holdcmp_tb` got four det paths shaped like a code step: 15 mV up until 2 us or 40 mV up until 1.8 us, falling back with a 0.5 us time constant to 3 mV below the held level at the falling edge, and the same paths mirrored. The old circuit read all four with the wrong sign at tt, slow_cold and fast_hot (`code_step_wrong = 4`, nominal runs).
- The calibration bench counts the compares whose settled det step (det 5 ns before the falling edge against det 5 ns before the preceding rising edge) is 3 mV or more while fell, as read by the logic, gives the other sign (`misread_compares`).
- Mismatch calibrations at slow_cold with -0.5 dB and -3 deg: nominal and samples 1 to 6 of sign-off's draw, old circuit. Sample 4 misread two compares, both near its optimum in the second pass. det rose by 24 and 47 mV within 1.5 us and stood 8.3 mV below the held level at the falling edge, but o read a rise. The search still ended at (5, 25) with 54.1 dB at 1 MHz. The other six misread nothing (57.6 to 72.3 dB). None of these chips stopped far from its optimum, so the rows hold four samples, of which the fourth shows the fault.

Mismatch samples 2 and 3 found no operating point of the quiet channel at slow_cold by any stepping method, with the old circuit. With the new one all four nominal calibrations at slow_cold failed the same way, although a start-up transient from 0 V settled normally. ngspice reported a singular matrix at the ADC model's sample node, which reaches the rest of the circuit only through the kit's rppd, and the transient fallback ended on NaN. The bench now solves such an operating point again with 1 TOhm from every node to ground (`.options rshunt=1e12`), which source stepping then finds in about 9 s, and uses it only as nodesets: the transient and the .ac decks run without the shunts and converge from them.

## Fix

The preamplifier is closed through a feedback capacitor CF (12.6 fF, from x to the output side of RFB) during the hold. x stays a virtual ground, the charge CS (det - held det) moves onto CF, and o follows det's present step with a gain CS/CF of 40 (29 to 31 with the loop's own gain). While tracking, the hold switch shorts CF, so each hold starts from an empty CF. CFR on xr matches CF, and CD now equals CS, because the loop returns x to its own level and CS counts at its full value.

For the time constant in the hold we doubled the preamplifier's current (10 uA tail, every device twice as wide) and switched half of its output capacitance off during the hold (CO 0.5 pF fixed, another 0.5 pF through a transmission gate while tracking). CREF follows CO to 0.5 pF, so the StrongARM's evaluation kick stays common mode. The StrongARM's devices went from 4/0.5 and 2/0.5 um to 8/1 and 4/1 um, because its offset is now divided by 30 instead of about 85.

| Figure | Before | After |
|---|---|---|
| gain from det to o at the falling edge (mV/mV) | 82 to 90 | 29.2 (slow_cold) to 31.2 (fast_hot) |
| hold loop, unity-gain frequency (time constant) | open loop | 0.49 to 0.52 MHz (0.31 to 0.33 us) |
| hold loop, phase margin | open loop | 103.8 to 110.4 deg |
| tracking loop, phase margin | 78.6 to 83.2 deg | 72.0 to 76.9 deg |
| holdcmp supply current, 20 seeds | 32.6 to 34.8 uA | 45.5 to 50.0 uA |
| device-area estimate | 6,934 um2 | 7,208 um2 |

## Attempts

| Attempt | Result |
|---|---|
| CF 25 fF, preamplifier current doubled, CO and CREF 1 pF | code steps read right. Gain 17, and over 20 seeds the decision error reached -1.70 mV at fast_hot (mean -0.36, sigma 0.45) against 1.5. The StrongARM's offset (about 7 mV sigma at o) and the preamplifier's own offset at o (3.5 mV sigma, and -5.4 to +3.7 mV over the corners from the unequal drain voltages of its mirrors) are divided by 17 instead of about 85 |
| the same with the StrongARM at 8/1 and 4/1 um | sigma 0.31 to 0.35 mV, -1.46 mV at fast_hot |
| and output offset storage: the StrongARM's inputs through 0.5 pF capacitors, reset to vref while tracking | -0.77 to +0.77 mV, but both StrongARM inputs then float during the hold. Below the input pair's threshold, as at power-up, the comparator never decides, so trk never rises to reset them; the loop-gain bench found that balanced state as its operating point at slow_cold. Withdrawn |
| CF 12.6 fF with CO switched in the hold (above) | adopted |

Slowing the hold further was not an option. Near the optimum det was still moving by up to 9 mV/us at the falling edge in the searches above, and the lag of the hold is that slope times its time constant.

## Bench settings met on the way

- In one tt calibration a rated tone stopped on 'timestep too small' at 8.8 us. ngspice prints that on stderr, which reached the bench's log after every marker, so the tone was taken as finished and the bench failed later on a short waveform. The bench now also judges each tone by its waveform, which must reach the tone's stop time, and a short one moves on to the next setting.
- `holdcmp_tb` at slow_cold, seed 19, stopped on 'timestep too small' 1 ns into a rising clock edge, with the clock input at mid-swing and every node of holdcmp at a rail, the stop that the calibration transient retries at chgtol=1e-16. With any of the default trtol, trap integration, chgtol=1e-16, KLU or gmin=1e-13 the same deck ran through. The bench had trtol=1 against a latch jump of the old track delay, which is gone, so it now runs at the default trtol. All 60 runs then finished with the same thresholds, and every decision read right.

## Results

Schematic runs of `signoff sim signoff/rowiqtrim.toml holdcmp_tb holdcmp_loop --samples 20` (seeds 1 to 20, every corner):

| Figure | Row | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| decision_error_mv, mean and 3 sigma | within 1.5 | -0.56 to +0.48 | -0.43 to +0.62 | -0.78 to +0.32 |
| decision_error_mv, sigma | | 0.173 | 0.175 | 0.184 |
| wrong_decisions, code_step_wrong, fell_unstable | at most 0 | 0 | 0 | 0 |
| track_delay_ns | | 2.5 | 3.6 to 3.7 | 2.0 to 2.1 |
| pm_deg, hold_pm_deg (nominal) | at least 60 | 74.2, 105.4 | 72.0, 110.4 | 76.9, 103.8 |

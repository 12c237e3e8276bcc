# logdet: successive-detection log detector

## Design

The detector follows the successive-detection scheme of "An Automatic I/Q Calibrated RF Down-Converter IC With Full-Band 48-55 dB Image Rejection and 150% Fractional IF Bandwidth for SATCOM Applications", Section III.A.3. Six limiting stages follow an input attenuator, a full-wave rectifier sits on the AC-coupled output of every stage, and the rectifier currents are summed into a third-order active filter that drives det.

- **Input coupling.** 1 pF series caps with 0.5 pF shunt caps attenuate the input by about 5 dB. This centres the 0.3 to 50 mV range on the rectifier chain. The corner is 64 to 93 kHz over the corners (1.3 MOhm to vb), so the 5 to 20 mV DC offset of the output amplifier never reaches the first stage.
- **Limiters.** Each stage is an NMOS pair (2.5u/0.5u, gm/ID 15) with 35 kOhm rppd loads and about 10.9 dB of gain. The bias is a constant-gm loop (MB1 to MB4, RB = 8 kOhm), and the pairs run near the current density of MB1, so the stage gain depends on the ratio RL/RB. The tails (about 15.5 uA) are 2u long and mirror a 2u diode (MBT) fed with half the loop current by MB5, which keeps their current independent of the source swing of a limiting pair. Measured gain of a stage with its coupling network at 1 MHz is 10.0 dB at slow_cold, 10.5 dB at tt and 10.4 dB at fast_hot. Every stage output carries 150 fF to vss, which puts the stage pole near 25 MHz (see logdet: transient abort on a large tone).
- **Interstage coupling.** 2 pF caps. Each stage input returns to vb through 1.7 MOhm (RB) and to a midpoint node cm through 0.56 MOhm (RS), both rhigh, which gives the 190 kHz corner. Every stage input is AC coupled, so no offset is carried from stage to stage and no offset loop is needed. No DC current flows in RS, so cm sits exactly on the common mode of the stage input, and a common-mode shift stored on the coupling caps decays through RB with about 3.4 us.
- **Rectifiers.** Two weak-inversion devices on the stage output (MR1, MR2) share a 2 uA tail with a double-width reference device MR3 whose gate is on cm. The I1+I2 and I3 sums are mirrored into the filter input as 3/16 sum(I1+I2) sunk and 8/16 sum(I3) sourced, so det rises with amplitude from about 0.15 V.
- **Filter.** A current-input multiple-feedback low-pass around a two-stage Miller op-amp (GBW about 6 MHz). With the op-amp's finite gain included it places a real pole near 265 kHz at node p and a pair near 345 kHz with Q about 0.73. The op-amp holds sum at vr (0.5 V, 5 uA of ib into 100 kOhm), so the mirror outputs see a fixed node and det swings from the low rail to about 1 V. It drives det through a 0.33 kOhm rppd from its output drains (node do), which is where the loop bench injects.

Rectifier currents come from ib and every conversion resistor is rppd, so det scales with the rppd sheet resistance (about 10 % at the corners). The slope is highest at slow_cold, where the supply is lowest. This is the range that sets the op-amp output swing.

We chose an active filter because no passive RC ladder met both targets. With three real poles, a 2 MHz attenuation of 45 dB or more and settling to 0.3 % in 3.5 us could not be had together. In the first cut the unfiltered ripple, referred to det, was above 300 mV.

## Ports

| port | direction | description |
| --- | --- | --- |
| inp, inn | in | output amplifier outputs, CM vdd/2, AC coupled inside |
| det | out | detector output, low impedance (op-amp) |
| ib | in | bias, 10 uA sunk by the bias block from a PMOS diode |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Schematic runs of `benches/logdet_tf.sp`, `benches/logdet_dc.sp`, `benches/logdet_overload.sp` and `benches/logdet_loop.sp` (`signoff sim` at each corner):

| figure | target | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| slope_mv_db | 15 or more | 16.2 | 16.8 | 15.8 |
| lin_err_db, 0.3 to 50 mV | 1 or less | 0.58 | 0.82 | 0.71 |
| ripple_mv, 2 MHz peak | 2 or less | 0.61 | 0.45 | 0.96 |
| settle_us, 3 to 30 mV and back, to 1 mV | 4 or less | 3.75 | 3.85 | 3.40 |
| nbw_khz | 300 or less | 244.6 | 206.3 | 295.8 |
| dc_shift_db, 20 mV DC at 1, 10, 30 mV | 0.1 or less | 0.000 | 0.000 | 0.000 |
| overload_recovery_us, after 400 mV | 50 or less | 9.35 | 12.75 | 6.05 |
| pm_deg, filter loop, det at rest, mid and top | 55 or more | 100.3 to 114.7 | 100.8 to 105.3 | 98.1 to 121.6 |
| loop crossover (MHz), det mid / top | | 4.2 / 4.4 | 4.5 / 3.8 | 4.0 / 4.2 |
| idd_ua | 250 at tt | 200 | 151 | 267 |
| det at 0.3 mV / 50 mV (V) | | 0.16 / 0.89 | 0.19 / 0.94 | 0.10 / 0.82 |

The settling figure averages det over one 1 MHz period, so the ripple is not counted. The noise bandwidth is taken from an ac run with a current probe at the filter input. The recovery figure comes from `benches/logdet_overload.sp`. In the whole-channel start-up run at tt det is within 5 mV of its final value after 16.6 us, and logdet draws 195 uA against its 190 uA design current.

The filter loop is probed in place by Middlebrook's double injection across the probe resistor, with holdcmp attached as the load and its clock held low. A current pulled out of p sets det at rest (no signal), mid-range (2 uA) and near the top (3.5 uA), and each point prints its own margin. At rest the output sink is in triode and the low-frequency loop gain falls to 7 to 36 dB, which costs accuracy but no margin. The loop crosses 0 dB once at every point. The row asks for 55 deg because less would let the op-amp's closed-loop peaking move the filter pair, whose Q the settling figure depends on. A scratch check that broke the loop at the op-amp input gate through a large inductor gave 100.5 deg at tt mid-range, against 100.3 deg from the bench.

### Settling and noise bandwidth

The settling row is decided at slow_cold and the noise-bandwidth row at fast_hot, and every time constant of the filter is an rppd against a cmim, which moves by about 1.2 each way between those corners. Their product therefore has to be about 800 us x kHz or less at tt, and the first cut had about 1070 (3.75 us and 286 kHz). Three changes bring it to about 910 at tt and within both limits at every corner:

- The limiter tails are long devices (see logdet: common-mode step from the limiter tails), which removes most of a slow tail after a rising step.
- The interstage corner is 190 kHz instead of 133 kHz. After a falling step at a zero crossing of the tone, each coupling cap holds an offset of about the amplitude change times the ratio of corner to tone frequency. That offset decays with the corner and moves the rectifier current for 2 to 3 us.
- The filter values were tuned on the transistor filter driven by the rectifier current recorded at the input node p during the 3 to 30 mV steps (see logdet: filter tuned on an ideal current step). The six values form an optimum in which the overshoot of the pair just cancels the tail of the real pole, so they are retuned together.

The margins are small, 0.15 us of settling at slow_cold and 4 kHz of noise bandwidth at fast_hot. A fourth-order response did not help (two pairs gave about 3.55 us against 3.25 us for the best real pole and pair at the same noise bandwidth, ideal filters), and a slower op-amp (Miller cap up to 3 pF) moved nothing. Larger margins need a time constant that tracks the corners. No resistor of the kit cancels the cmim spread, because every resistor is high at slow_cold. A weak-inversion gm fed from ib moves the other way (C nUT/I is about 0.93 at slow_cold and 1.07 at fast_hot), and with the real pole made that way ideal filters settle in 2.75 us at slow_cold for 292 kHz at fast_hot, against 3.6 us with RC alone.

## Using the block

- det spans about 0.10 to 0.94 V over 0.3 to 50 mV at every corner. With no signal it rests near 0.04 to 0.09 V.
- The input load per side is 1 pF in series with about 0.65 pF to ground, plus wire load.
- det can drive the holdcmp input (10 kOhm into 4 pF). With holdcmp attached and its clock running, the tt figures are unchanged except settling, which reads 4.1 us. That is the track-restore charge landing inside the settling window, 100 ns after a falling edge.
- Allow 30 us from the start of the supply ramp. In the whole-channel start-up run det is within 5 mV of its final value after 16.6 us at tt.

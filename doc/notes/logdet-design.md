# logdet: successive-detection log detector

## Design

The detector follows the successive-detection scheme of "An Automatic I/Q Calibrated RF Down-Converter IC With Full-Band 48-55 dB Image Rejection and 150% Fractional IF Bandwidth for SATCOM Applications", Section III.A.3. Six limiting stages follow an input attenuator, a full-wave rectifier sits on the AC-coupled output of every stage, and the rectifier currents are summed into a third-order active filter that drives det.

- **Input coupling.** 1 pF series caps with 0.5 pF shunt caps attenuate the input by about 5 dB. This centres the 0.3 to 50 mV range on the rectifier chain. The corner is 64 to 93 kHz over the corners (1.3 MOhm to vb), so the 5 to 20 mV DC offset of the output amplifier never reaches the first stage.
- **Limiters.** Each stage is an NMOS pair (2.5u/0.5u, gm/ID 15) with 35 kOhm rppd loads and about 10.6 dB of gain. The tails come from a constant-gm bias (MB1 to MB4, RB = 8 kOhm), and the pairs copy MB1 at the same current density, so the stage gain depends on the ratio RL/RB. Measured stage gain is 10.0 dB at slow_cold, 10.7 dB at tt and 10.8 dB at fast_hot. Every stage output carries 150 fF to vss, which puts the stage pole near 25 MHz (see logdet: transient abort on a large tone).
- **Interstage coupling.** 2 pF caps. Each stage input returns to vb through 2.4 MOhm (RB) and to a midpoint node cm through 0.8 MOhm (RS), both rhigh, which gives the 133 kHz corner. Every stage input is AC coupled, so no offset is carried from stage to stage and no offset loop is needed. No DC current flows in RS, so cm sits exactly on the common mode of the stage input, and a common-mode shift stored on the coupling caps decays through RB with about 5 us.
- **Rectifiers.** Two weak-inversion devices on the stage output (MR1, MR2) share a 2 uA tail with a double-width reference device MR3 whose gate is on cm. The I1+I2 and I3 sums are mirrored into the filter input as 3/16 sum(I1+I2) sunk and 8/16 sum(I3) sourced, so det rises with amplitude from about 0.15 V.
- **Filter.** A current-input multiple-feedback low-pass around a two-stage Miller op-amp. It places a real pole near 300 kHz at node p and a pair near 380 kHz with Q about 0.6. The op-amp holds sum at vr (0.5 V, 5 uA of ib into 100 kOhm), so the mirror outputs see a fixed node and det swings from the low rail to about 1 V.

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

Schematic runs of `benches/logdet_tf.sp` and `benches/logdet_dc.sp`:

| figure | target | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| slope_mv_db | 15 or more | 16.6 | 17.3 | 16.0 |
| lin_err_db, 0.3 to 50 mV | 1 or less | 0.51 | 0.70 | 0.60 |
| ripple_mv, 2 MHz peak | 2 or less | 1.14 | 0.76 | 1.79 |
| settle_us, 3 to 30 mV and back, to 1 mV | 4 or less | 3.75 | 4.60 | 2.75 |
| nbw_khz | 300 or less | 286 | 240 | 347 |
| dc_shift_db, 20 mV DC at 1, 10, 30 mV | | 0.000 | 0.000 | 0.000 |
| idd_ua | 250 at tt | 198 | 149 | 263 |
| det at 0.3 mV / 50 mV (V) | | 0.18 / 0.91 | 0.19 / 0.95 | 0.13 / 0.84 |
| det_settle_us, supply ramp, to 5 mV | 50 or less | 22.8 | 26.4 | 5.3 |
| overload_recovery_us, after 400 mV | 50 or less | 11.7 | 15.9 | 7.7 |

The settling figure averages det over one 1 MHz period, so the ripple is not counted. The noise bandwidth is taken from an ac run with a current probe at the filter input. The start-up figure comes from `benches/logdet_startup.sp` (supply ramped from 0 over 1 to 6 us, every node at 0 V, counted from the start of the ramp) and the recovery figure from `benches/logdet_overload.sp`.

Two figures miss at the corners, because the filter is an RC network that moves by about 20 % between them:

- Settling at slow_cold is 4.60 us. The step response there is overdamped with a slow tail near 0.8 us, which doubling the op-amp currents did not shorten.
- The noise bandwidth at fast_hot is 347 kHz.

A faster filter gives up fast_hot ripple, and a slower one gives up slow_cold settling. Resistors that track the corner (or a switched-capacitor filter) would hold both.

## Using the block

- det spans about 0.13 to 0.95 V over 0.3 to 50 mV at every corner. With no signal it rests near 0.04 to 0.09 V.
- The input load per side is 1 pF in series with about 0.65 pF to ground, plus wire load.
- det can drive the holdcmp input (10 kOhm into 4 pF). With holdcmp attached and its clock running, the tt figures are unchanged except settling, which reads 4.1 us. That is the track-restore charge landing inside the settling window, 100 ns after a falling edge.
- Allow 30 us from the start of the supply ramp. In the whole-channel start-up run det is within 5 mV of its final value after 21.3 us at tt, 24.4 us at slow_cold and 6.2 us at fast_hot.

# logdet: slow start-up of det

In the whole-channel start-up run (supply ramped from 0 to vdd between 1 and 6 us, every node at 0 V) every node settled by 6.3 us except det. It overshot to about 1 V and came back within 5 mV only after 64.9 us at tt, 64.2 us at slow_cold and 52.9 us at fast_hot, against a 50 us limit. The same slow return set the recovery after a 400 mV tone (51.2 us at slow_cold, see "logdet: transient abort on a large tone").

## Cause

During the ramp the limiter outputs rise to about 0.9 V and pull the stage inputs up through the 2 pF coupling caps. At the end of the ramp the inputs of stages 2 to 7 sat 160 to 190 mV above vb. That charge left through 300 kOhm (the two 600 kOhm bias resistors in parallel) and RCM (3 MOhm), so it decayed with about 13 us at tt. The reference device MR3 sat on cm, which follows the input common mode only to within RBP/2 against RCM (about 9 %). While the shift decayed, every rectifier saw a few mV of common-mode error as signal. Summed over six rectifiers this held det tens of mV high for more than 50 us. A run of `benches/logdet_startup.sp` at tt with the internal nodes saved showed det 48 mV above its final value at 30 us, with the stage inputs still 40 mV above vb.

## Fix

We split the bias network of each coupling stage in two, so that the common-mode return and the common-mode sense no longer share a resistor:

- RB (2.4 MOhm) returns each stage input to vb. The stored common-mode shift decays through it with about 5 us.
- RS (0.8 MOhm) connects each stage input to cm, which only drives the gate of MR3. No DC current flows in RS, so cm sits exactly on the input common mode and the rectifier sees no common-mode error at any time.
- RB in parallel with RS is 600 kOhm, so the 133 kHz interstage corner is unchanged.

Nothing is switched and no start-up circuit is needed. Both resistors are rhigh. A first cut with 1.2 MOhm rppd for both lowered the chain gain by about 1 dB (det 45 mV lower at 0.3 mV) and gave settling of 4.05 us at tt, because the distributed capacitance of MOhm rppd lines (about 80 fF at each end by the model's area and perimeter terms) loads the stage inputs and lags cm. A shorter common-mode return (1.2 MOhm each) also cost settling (4.0 us at tt), so we kept the 3 to 1 split.

## Results

Schematic runs before and after the change (`benches/logdet_startup.sp` for det_settle_us, the whole-channel start-up run for the channel settling):

| figure | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
| --- | --- | --- | --- | --- | --- | --- |
| det_settle_us, logdet alone | 68.0 | 22.8 | 69.1 | 26.4 | 52.4 | 5.3 |
| settle_us, whole channel | 64.9 | 21.3 | 64.2 | 24.4 | 52.9 | 6.2 |
| overload_recovery_us | 49.95 | 11.65 | 51.15 | 15.85 | 46.45 | 7.65 |
| slope_mv_db | 16.7 | 16.6 | 17.5 | 17.3 | 16.0 | 16.0 |
| lin_err_db | 0.51 | 0.51 | 0.77 | 0.70 | 0.51 | 0.60 |
| ripple_mv | 1.11 | 1.14 | 0.75 | 0.76 | 1.72 | 1.79 |
| settle_us, logdet_tf | 3.85 | 3.75 | 4.70 | 4.60 | 3.80 | 2.75 |
| nbw_khz | 286 | 286 | 240 | 240 | 347 | 347 |
| idd_ua | 198 | 198 | 149 | 149 | 263 | 263 |
| dc_shift_db | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

The rhigh sheet resistance spreads more over the corners than rppd (about 25 % by process, -2300 ppm/K), so the interstage corner now moves more between corners. The ripple at fast_hot rose to 1.79 mV, which is the closest figure to its limit.

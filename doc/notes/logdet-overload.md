# logdet: transient abort on a large tone

The detector sits on the channel output, where the wanted tone arrives at 400 mV peak differential. In the whole-channel transient with that tone at 2 MHz (reltol 1e-3, 10 ns step limit), ngspice stopped with "timestep too small" on the bias node after 3 to 9 us. The block alone behaved the same way in the `logdet_overload` run: at tt the 400 mV run stopped at 3.2 us and at slow_cold at 11.5 us, while the 1 mV reference run in the same testbench completed.

## Cause

The accepted time points never showed a node outside the rails by more than 50 mV, so no device is driven past a rail. The rppd vmax warnings come from Newton iterates during the rejected steps. Every abort fell just before a zero crossing of the tone, with a limiter output moving 150 to 360 mV in the last accepted step.

Each limiter output was loaded only by wiring and by the next stage gates (about 30 fF against the 35 kOhm loads). The stage bandwidth was therefore above 100 MHz and set by parasitics, and once the tone limits from the first stage on, all six stages switch together in well under 1 ns at every zero crossing. The following runs separated the candidates:

- A 2 ns step limit, instead of 10 ns, ran to the end.
- Slowing the input with 2 pF shunt at ip1 and in1 still aborted.
- An extra 150 fF on every limiter output ran to the end with gear and trap at 0.5, 1 and 2 MHz.

The abort does not need an overload. A 50 mV tone at 2 MHz from an ideal source also aborted, at 12.5 us, and larger tones abort sooner.

## Fix

We placed a 150 fF MIM cap (10u x 10u) from each limiter output to vss, twelve in all. The stage pole moves to about 25 MHz, which by hand estimate costs about 0.1 dB of chain gain at 2 MHz. At tt the slope, linearity, settling and supply current are unchanged, and the 2 MHz ripple rose from 1.09 to 1.11 mV.

## Results

After the fix, from `logdet_tf`, `logdet_dc` and `logdet_overload`:

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| slope_mv_db | 16.7 | 17.5 | 16.0 |
| lin_err_db | 0.51 | 0.77 | 0.51 |
| ripple_mv | 1.11 | 0.75 | 1.72 |
| settle_us | 3.85 | 4.70 | 3.80 |
| nbw_khz | 286 | 240 | 347 |
| idd_ua | 198 | 149 | 263 |
| dc_shift_db | 0.000 | 0.000 | 0.000 |
| overload_recovery_us | 49.95 | 51.15 | 46.45 |
| overload_ok | 1 | 0 | 1 |

The transient now completes at every corner. Recovery is set by the interstage common-mode time constant. While a stage is fully switched its output common mode drops by about 40 mV, the coupling caps store that shift, and it decays with about 15 to 20 us once the tone stops. Det is still 1 mV high about 50 us after the tone, so slow_cold misses the 50 us limit by 1 us. Lowering RCM from 3 to 2 MOhm brought slow_cold recovery to 44 us but raised slow_cold settling from 4.70 to 4.95 us, so we kept 3 MOhm. A tail current source with more output resistance would reduce the common-mode drop itself.

After the change to the interstage bias network described in "logdet: slow start-up of det", recovery is 11.65 us at tt, 15.85 us at slow_cold and 7.65 us at fast_hot, and overload_ok is 1 at every corner.

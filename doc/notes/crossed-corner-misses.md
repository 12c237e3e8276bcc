# Rows missed at the crossed corners

Each block's shortest bench was run at the seven crossed corners of crossed/rowiqtrim_crossed.toml (`make crossed`, outside CI), with the interpolator core extracted (the rewired DAC) and every other block a schematic; holdcmp_tb ran two mismatch samples a corner. The whole table is doc/crossed-corners.md. The locked corners stay as they are, and the misses below are listed here rather than mended.

| Row | Limit | Missed at | Figure | Locked corners, worst |
|---|---|---|---|---|
| ppf_rejection | at least 44 dB | ss_hot_low, ff_passives_wcs | 42.94 dB | 44.97 dB (slow_cold) |
| logdet_slope | at least 15 mV/dB | ff_cold_high, ss_passives_bcs | 14.12, 14.19 mV/dB | 15.81 mV/dB (fast_hot) |
| logdet_linearity | at most 1 dB | ss_hot_low, ff_hot_low, ss_passives_bcs | 1.73, 1.47, 1.33 dB | 0.82 dB (slow_cold) |
| logdet_settling | at most 4 us | ff_passives_wcs | 4.55 us | 3.85 us (slow_cold) |
| logdet_noise_bandwidth | at most 300 kHz | ff_cold_high, ss_passives_bcs | 304.9, 305.0 kHz | 295.8 kHz (fast_hot) |

Every other row that these benches measure met its limit at every crossed corner: the op-amp and output-amplifier loops and gains, the DAC carries, injection tracking (0.36 to 0.50 deg), holdcmp's decisions and loop (decision threshold -0.45 to +0.21 mV over two samples), the detector's ripple, and the channel's start-up (9.5 to 20.1 us). The calibration bench, the supply current and the detector's DC, overload and loop benches were not run at the crossed corners.

## What the misses have in common

The locked corners put wcs passives with -20 C and bcs passives with 85 C. Every miss but one pairs them the other way round. The exception, log-linearity at ff_hot_low (bcs passives at 85 C), shares 1.08 V and 85 C with the log-linearity miss at ss_hot_low:

- The filter's rejection falls to 42.9 dB with wcs passives at 85 C, whether the transistors are slow or fast, so it follows the passives and the temperature, not the followers.
- The detector's settling and noise bandwidth are set by its output filter, whose time constant is an rppd resistor and a MIM capacitor. With wcs passives at 85 C it is slowest (4.55 us), with bcs passives at -20 C fastest (305 kHz). The locked corners use 3.85 us and 295.8 kHz of their 4 us and 300 kHz, so the filter has no room for the wider spread. doc/notes/logdet-design.md names a time constant that tracks the corners as the way to larger margins.
- The detector's slope falls below 15 mV/dB with bcs passives at -20 C, and its log-linearity error exceeds 1 dB at 1.08 V and 85 C with either transistors and at ss with bcs passives at -20 C.

These causes are read from where the misses fall; no bench was run to separate them.

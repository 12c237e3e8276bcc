# Polyphase filter

The filter is four RC-CR sections in cascade, after "An Automatic I/Q Calibrated RF Down-Converter IC With Full-Band 48-55 dB Image Rejection and 150% Fractional IF Bandwidth for SATCOM Applications", Section III.A.2. Every resistor is 40 kOhm of rppd (W = 2 um) and the capacitors set the poles. The lowest pole comes first, so each later section has a higher impedance than the one before it and the wanted loss stays near 2.3 dB.

| Section | Pole | Capacitor (cap_cmim) |
|---|---|---|
| 1 | 0.42 MHz | 9.47 pF, two 56.14 um plates |
| 2 | 0.70 MHz | 5.68 pF, 61.5 um |
| 3 | 1.2 MHz | 3.32 pF, 46.96 um |
| 4 | 2.2 MHz | 1.81 pF, 34.67 um |

In each section the output of path k takes its resistor from input k and its capacitor from input k+1, in the order ip, qp, in, qn. This passes the wanted sequence (Q lags I by 90 deg) and notches the image. The I' output is near 180 deg from the I input at 1 MHz, and Q' lags I' by 90 deg.

The four outputs drive equal NMOS source followers (W/L = 20/2, 10 uA each), so the filter sees only gate capacitance. The I' pair (ifp, ifn) feeds outamp. The Q' pair (qfp, qfn) is left open at the top level and is built the same way to keep the filter symmetric.

## Ports and levels

| Port | Use |
|---|---|
| ip, in, qp, qn | From the interpolator op-amps, CM vdd/2, low impedance |
| ifp, ifn | I' follower outputs to outamp |
| qfp, qfn | Q' follower outputs, unloaded |
| ib | 10 uA sunk by the bias block from a PMOS diode (0.5 V at slow_cold) |

The follower outputs sit at 0.22 V (slow_cold), 0.33 V (tt) and 0.45 V (fast_hot). Each follower sink keeps at least 60 mV above its saturation voltage at slow_cold.

## Results

From benches/ppf_ac.sp, followers unloaded, wanted and image sequences driven from ideal sources.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ppf_rej_min_db, 0.5 to 2 MHz | 45.06 | 44.97 | 45.41 |
| ppf_rej_1mhz_db | 52.2 | 97.0 | 53.2 |
| ppf_gain_0p5_db | -3.54 | -3.70 | -3.33 |
| ppf_gain_1_db | -3.88 | -3.86 | -3.87 |
| ppf_gain_2_db | -3.57 | -3.39 | -3.75 |
| ppf_idd_ua | 61.1 | 58.2 | 63.6 |

The filter alone loses 2.2 to 2.5 dB, and the followers with their gate load about 1.4 dB. Under the outamp load the I' followers lose about 0.9 dB more, which outamp makes up in its feedback resistors. RC is 1.2 times nominal at slow_cold, which moves the 1.2 MHz notch onto 1 MHz.

The capacitors take 0.054 mm2 and the resistors 0.010 mm2 of drawn area before spacing.

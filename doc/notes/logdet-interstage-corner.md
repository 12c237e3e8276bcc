# logdet: 266 kHz interstage corner

The offset that an amplitude drop leaves on the coupling caps decays with the interstage corner (see logdet: filter tuned on an ideal current step). A second attempt halved RB and RS, which moved the corner from 133 to 266 kHz, and retuned the filter for it. Schematic runs of `logdet_tf` gave:

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| settle_us | 3.65 | 3.75 | 3.40 |
| nbw_khz | 249 | 210 | 301.1 |
| lin_err_db | 0.70 | 0.91 | 0.98 |

## Cause

Two things failed. The noise bandwidth of the search was computed without the mirror output devices at p, whose output conductance raises it by about 4 % at fast_hot, so the tuned filter read 301 kHz in the bench. The linearity fell because rhigh is at 0.66 of its typical value at fast_hot, which puts a 266 kHz corner near 400 kHz. A corner there costs each stage about 0.7 dB at 1 MHz, 4 dB over the chain, and the 0.3 mV point dropped from 0.13 to 0.09 V.

## Fix

The corner is 190 kHz (RB 1.7 MOhm, RS 0.56 MOhm), which keeps most of the gain in settling and leaves the linearity at 0.58 to 0.82 dB. The noise bandwidth of the search now includes the mirror outputs, biased as in the bench, and agrees with `logdet_tf` within 1 %. A faster common-mode return with the same differential corner (RB 340 kOhm, RS 2.4 MOhm) was also tried in the search and settled worse than the 266 kHz version.

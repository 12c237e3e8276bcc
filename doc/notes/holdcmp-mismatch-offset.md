# Comparator offset under mismatch

In the first whole-channel CI run, mismatch seed 3 at tt (3 deg, 0.5 dB) ended its calibration at mid-code after 15 steps. Every probe was judged a rise, so the search never left code 16 on either axis.

The StrongARM input pair is 2/0.26 um. With the kit's mismatch (3.9 mV um for the lv NMOS threshold) one device has about 5.4 mV of threshold sigma, so the pair has about 7.6 mV, before the cross-coupled devices add theirs. The decision budget is about 3 mV at 3 sigma, so 1 mV sigma. The nominal runs cannot show this, because the comparator is symmetric there. The `holdcmp_tb` bench over five seeds at tt gave 0 to 6 wrong decisions for steps of 3 mV and more, against none without mismatch.

We tried the plain remedy first on a scratch copy: a 24/1 um input pair, 4/0.5 um cross-coupled devices and a wider tail. The systematic error rose from 0.7 mV to 20 mV, because the larger gate capacitance on the hold node changed the kick and moved the input common mode away from the reference diode that tracks it. That copy was not kept.

The fix that fits is offset storage: a small preamplifier ahead of the StrongARM, closed in unity gain while the hold tracks, so that its offset is stored on the series hold capacitor and the StrongARM's own offset is divided by the preamplifier gain. It is built and described in "holdcmp: offset storage". `irr_band_mismatch` stays on the pending list with its best figure until the five-seed calibration run is repeated with it.

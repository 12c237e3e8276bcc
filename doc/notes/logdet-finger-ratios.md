# logdet: current ratios from unequal widths

The first logdet operating point (the `logdet_op` run at tt) put det at 30 mV with no signal, where the design expected a balanced rectifier. The rectifier reference device MR3 (w = 8u) carried 1.7 times the current of MR1 + MR2 (w = 4u each) at the same gate voltage. In weak inversion the sg13_lv NMOS model shows a strong inverse narrow-width effect: current per micron at the same bias rose from 0.42 uA/um at w = 2u to 1.08 uA/um at w = 16u.

We fixed it by building every ratioed device from identical fingers through `ng`: MR3 is two 4u fingers, the tail references are 2u or 5u fingers, and the summing mirrors are sixteen 4u fingers. After the change the I3 and I1+I2 sums matched to within the mirror output conductance.

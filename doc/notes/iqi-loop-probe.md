# Loop gain of the interpolator op-amps

benches/iqi_loop.sp measures both loops of each op-amp in the full iqi, with codes at 16, the mixer impedance on the inputs and the polyphase filter on the outputs. It uses Middlebrook's double injection and does not open the DC loop. The bench cannot insert a series source into iqi, so each op-amp drives its pins through a 0.33 kOhm rppd from its output-stage drains. A current source across that resistor is a series voltage source of I x R. R is read from a copy of the same rppd (1/1 um) that the bench biases at vcm, because the drawn op-amp's extracted netlist renumbers its devices, and the current injection goes into the pin. Before the op-amp was drawn, R was read from the resistor itself (`r_dc` of the r3_cmc instance); a scratch deck gave the same value both ways (299.96 Ohm at fast_hot, 353.73 Ohm at slow_cold). Four .ac runs per op-amp give the differential and the common-mode loop.

A scratch check on a small circuit with a known return ratio, with the same current-across-resistor injection, agreed to better than 0.001 dB and 0.001 deg.

## First probe point

The first version injected at the input gates and at the CMFB sense gate. The differential loop read well, but the CMFB loop showed -180 deg at DC. The break at the CMFB gate leaves a second common-mode loop closed: output CM, feedback resistors, summing-node CM, tail voltage, tail current (the tail has 41 uS of output conductance), first-stage CM and back to the output. That loop is positive and has a gain near 100, so the CMFB loop was being measured around an unstable remainder.

Probing at the output breaks both common-mode paths at once. The common-mode loop now starts at 0 deg with 68 to 70 dB, and its margin is 66 to 76 deg at the three corners.

## Guard

A loop gain that never crosses 0 dB leaves lp_ph at -180 and prints 0 deg of margin, so a broken loop fails the row instead of reusing the other op-amp's measure.

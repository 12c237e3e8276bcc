# Output noise of the filter and amplifier

The decision-noise budget of the channel allows at most 120 nV/sqrt(Hz) at the output near 1 MHz. benches/outamp_noise.sp gives 212 nV/sqrt(Hz) differential at 1 MHz, tt, for the ppf and outamp alone (202 at slow_cold, 221 at fast_hot), so the figure is not met by these two blocks before the interpolator adds its own.

The per-device noise contributions from ngspice at tt put the resistors in front:

| Source | Output noise, nV/sqrt(Hz) | Share of power |
|---|---|---|
| Both outamp input resistors (36.5 kOhm) | 140 | 43% |
| All 16 filter resistors (40 kOhm) | 110 | 27% |
| Both feedback resistors (180 kOhm) | 75 | 12% |
| Followers and their sinks | 58 | 7% |
| Input pair, folding sinks, top sources | 66 | 10% |

The input resistors and the filter resistors together give 178 nV/sqrt(Hz), more than the target, at resistor levels fixed by the 40 kOhm limit on the input resistors and by the filter's 40 kOhm and 0.08 mm2 area. The transistors give under a fifth of the noise power. Meeting 120 nV/sqrt(Hz) needs a lower resistor level in both blocks (the filter capacitors grow in proportion, the outamp load gets heavier) or a new split of the noise budget.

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

## Three attempts on the whole channel

The noise bench of the channel (benches/noise.sp, interpolator core extracted) gives 278.6 nV/sqrt(Hz) at 1 MHz at tt. We scaled resistor levels in scratch copies of the netlist that the clean-clone CI run wrote for that bench, and ran the same deck at tt. Each resistor kept its width and took half its length; where a block's poles depend on it, its capacitors took twice their area. Nothing else (bias, drive, swing, loop margins, area) was checked, so none of these is a design.

| Attempt | Change | Output noise at 1 MHz, tt |
|---|---|---|
| As drawn | | 278.6 nV/sqrt(Hz) |
| 1 | outamp input and feedback resistors halved (gain kept) | 218.4 nV/sqrt(Hz) |
| 2 | as 1, and the filter's 16 resistors halved with its capacitors doubled | 207.9 nV/sqrt(Hz) |
| 3 | as 2, and every resistor of iqi_dac halved with its capacitors doubled | 243.5 nV/sqrt(Hz) |

Halving the resistors of the filter and the output amplifier, which doubles the filter's area beyond its 0.08 mm2, leaves 208 nV/sqrt(Hz) against 120. Halving the interpolator's resistors as well made it worse, which points at the interpolator op-amps' own noise, amplified by their noise gain of 3.4 (iqi_loop.noise_gain); no attempt on the op-amps was made. The row stays pending: meeting it needs the op-amps' input noise lowered as well as lower resistor levels in the filter and the output amplifier, or a new split of the decision budget (decision-budget.md).

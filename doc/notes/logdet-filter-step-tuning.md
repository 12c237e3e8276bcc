# logdet: filter tuned on an ideal current step

The first retune of the output filter placed its poles for the best ratio of settling to noise bandwidth against an ideal current step at node p. On the transistor filter alone it settled in 3.0 us at tt with 242 kHz of noise bandwidth. In `logdet_tf` at tt (schematic, with the 2u limiter tails at 17 uA) it read 4.2 us, with 242 kHz and a slope of 15.7 mV/dB. A scratch copy of the schedule showed the rising step settling in 3.1 us and the falling step in 4.25 us, where det undershot by 3 mV at 3.5 us.

## Cause

The rectifier current is not a step after an amplitude drop. The bench changes the amplitude at a zero crossing of the tone, where each coupling cap holds its full ripple charge. When the amplitude falls, that charge is left as an offset of about the amplitude change times the ratio of corner to tone frequency, and it decays with the coupling corner. The offset moves the rectifier current by up to 20 % of the step in the first microsecond and by a few percent for 2 to 3 us, partly at 1 MHz. A filter tuned to the edge of its settling band on an ideal step overshoots on this current. A step at a peak of the tone, where the caps hold no charge, gave a clean current.

## Fix

The filter is now tuned against the current that the rectifiers actually deliver. The mirror current into p was recorded in full-schedule schematic runs at each corner and applied to the transistor filter through its measured ac response. This predicted the settling of `logdet_tf` within 0.05 us. The six filter values and the Miller cap were then searched for the smallest settling at slow_cold and noise bandwidth at fast_hot, with the settling also taken at 0.9 and 1.1 mV so that a late bump just under 1 mV cannot pass. The limiter tails went back to the current of the old 0.5u tails to restore the slope (see logdet: common-mode step from the limiter tails).

# logdet: common-mode step from the limiter tails

After the 3 to 30 mV step of `logdet_tf`, det approached its final value with a tail of about 1 mV that decayed over several microseconds. It set the settling figure at tt (3.75 us) although the filter alone settled in about 3.4 us to an ideal current step of the same size.

## Cause

The limiter tails were 0.5u devices mirrored from MB1 with only about 0.2 V across them. When a pair starts to limit, its source node rises on average with the larger input, and the short tail carries more current. The output common mode of that stage drops by a few mV, the step passes through the 2 pF coupling caps and decays through RB. While it decays, the next stage's source and tail current move with it and its gain changes by a few hundredths of a dB, which the rectifiers read as signal.

A scratch copy of the logdet_tf schedule at tt (schematic, 3 mV held from the start, step to 30 mV at 40 us) showed it directly. The common mode of the last stage input moved by -4.4 mV after the step and det sat 1.09 mV low 4 us after it. With ideal tail current sources in the same copy the common-mode step vanished and det was 0.54 mV low at 4 us, which is the filter alone.

## Fix

The tails are 2u long (18u, four fingers) and mirror their own 2u diode MBT, which MB5 feeds with half the constant-gm loop current (4.3 uA). Their current is 3.6 times that of MBT, about 15.5 uA, which is what the 0.5u tails carried, so the stage gain and the detector slope are kept. A first version at 17 uA lowered the slope at tt from 16.6 to 15.7 mV/dB. The common-mode step halved and, with the retuned filter, the rising step now settles in 3.2 us at tt. Supply current rises by about 2 uA at tt.

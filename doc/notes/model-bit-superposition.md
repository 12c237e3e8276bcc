# Model: bit weights taken from code 0

## Failure

The first model added each code bit's measured step to the interpolator's weights at code 0, separately for Wii, Wqq, Wiq and Wqi. At tt with +3 deg and +0.5 dB it calibrated to the transistors' codes (25, 6), but its IRR at 1 MHz there was 67.9 dB against 58.9 dB from the transistors' .ac of the extracted core, and 49.9 dB against 55.1 dB at (25, 7).

## Cause

Each transistor .ac at a single-bit code turns both path gains by up to 0.6 deg (0.015 in the imaginary part of Wii and Wqq at 1 MHz), and the turn is not additive: bit 0 alone, bit 1 alone and both together give -0.015, -0.015 and -0.022. The turn is common to the two paths and to the injections, so neither the IRR nor the detector's amplitude depends on it, but adding the weights bit by bit put its sum into the I/Q phase split. At 59 dB a phase error of 0.15 deg moves the IRR by several dB.

## Fix

The model now carries the interpolator as Io = g[(1 + a) I + u Q] and Qo = g[(1 - a) Q + v I]. The split a and the injections u and v are read from each .ac as ratios to Wqq, so the common turn drops out, and g is the path gain at mid-code. In this form the bits add to within 2e-5 at (25, 6), (26, 6), (25, 7) and (16, 16), and the model's IRR at 1 MHz matched the transistors' within 0.2 dB at those codes (scratch runs on the netlists of a tt calibration run).

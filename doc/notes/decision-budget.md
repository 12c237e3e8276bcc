# Decision budget of the trim search

Each step of the search turns on one decision: did det fall since the last code? The plan allows a decision error of about 3 mV at 3 sigma, which is 0.2 dB of image at the detector's 15 mV/dB. We split it in two parts that add as root-sum-square:

| Part | Share | Judged by |
| --- | --- | --- |
| Offset, pedestal and droop of the hold-and-compare | 1.5 mV | holdcmp_tb over 20 mismatch seeds, mean plus three sigma |
| Noise on det at the decision | 2.5 mV at 3 sigma | .noise estimate, below |
| Root-sum-square | 2.9 mV | |

The first budget booked 3 mV for noise and again for offset. The two come from different sources and do not cancel, so each now has its own share.

## How far the first pass may miss

With the bench imbalance (3 deg, 0.5 dB) the first amplitude pass runs while the phase error is still 3 deg (0.052 rad). The image power goes as g^2 + phi^2 (relative gain error g, phase error phi in rad). One amplitude LSB (0.05 dB) is d = 0.0058, so the det change for the step from k LSBs off the optimum to k - 1 is

    step(k) = 4.34 (2k - 1) d^2 / phi^2 dB = 0.053 (2k - 1) dB = 0.79 (2k - 1) mV

at 15 mV/dB. The step next to the optimum is 0.8 mV, the next 2.4 mV and the third 4.0 mV. With a 2.9 mV decision error the first pass can therefore stop up to two codes early, or run one or two codes past the optimum. In the tt calibration of the last CI run the final two probes of the first amplitude pass differed by 0.04 mV on det, which is such a near tie.

The phase pass that follows sees the amplitude residual k d in place of phi. One phase LSB (0.31 deg) is p = 0.0055 rad, and the step next to the phase optimum is

    4.34 p^2 / (k d)^2 dB = 3.9 / k^2 dB = 58 / k^2 mV

which exceeds the 2.9 mV decision error for k up to 4. The phase pass therefore lands on its optimum when the first amplitude pass ends within four codes (0.2 dB) of its own. The second amplitude pass then runs with a phase residual of at most half a phase LSB, where every amplitude step moves det by many mV, and recovers any such miss.

## Noise on det

A log detector follows the envelope, so only the noise in phase with the residual image moves det. For an output noise density N (differential, V/sqrt(Hz)) and a detector noise bandwidth B, the in-phase noise is N sqrt(2B) rms, and det moves by

    sigma_det = S * 8.69 * N sqrt(2B) / A

for a slope S in mV/dB and an image of A peak at the output. At the end of the first amplitude pass the image is set by the 3 deg phase error (31.6 dB IRR, A = 10.5 mV with 400 mV wanted).

| Case | N | B | A | sigma_det | 3 sigma |
| --- | --- | --- | --- | --- | --- |
| Plan: 100 nV/sqrt(Hz), 300 kHz | 100 nV | 300 kHz | 10.5 mV | 0.96 mV | 2.9 mV |
| Schematic, tt (noise bench 265 nV, logdet_tf 286 kHz, slope 16.6 mV/dB) | 265 nV | 286 kHz | 10.5 mV | 2.8 mV | 8.3 mV |
| Schematic, tt, at 40 dB IRR | 265 nV | 286 kHz | 4.0 mV | 7.2 mV | 22 mV |

The schematic figures come from the noise and logdet_tf benches at tt in the last CI sign-off run. With the present output noise the noise share is missed by a factor of about three at the end of the first pass. The search still converges in the transistor runs because ngspice's devices are silent in a transient, so these runs see no noise at all. In silicon the first pass would end a few codes off its optimum, which the phase pass tolerates up to four codes (above). Near the final codes the image is a few mV, and noise there makes the last decisions of each pass random between neighbouring codes, whose IRR differs by less than 1 dB at typical (neighbour_gap). The model's seeds carry det noise sized from .noise, so model_band_yield will show what it costs.

Lowering N to the plan's 100 nV/sqrt(Hz) needs the filter and output-amplifier resistors at about a seventh of their present values (noise voltage goes as the square root of R), and the followers and output amplifier would have to drive those lower impedances. The output_noise row stays pending with this budget as its reason.

# holdcmp: first offset-storage preamplifier

The first preamplifier was a five-transistor OTA: an NMOS pair (6/2 um) with a PMOS mirror load (8/2 um) and a 10 uA tail, its output tied to x while tracking. Its open-loop gain was only 23 to 29 (schematic op at the three corners), because the output node is the drain of an input device. In unity gain that node sits at vref, so the input device has only its Vgs (0.28 V at fast_hot) across it, and the NMOS output conductance at L = 2 um sets the gain. A cascode on that device would not fit in the same Vgs.

With the det-to-comparator gain at about 19 (gain times a hold gain of 0.74, from Miller capacitance on x), the decision thresholds of the scratch trip-point search at tt were 0.03, -0.41, -0.09 and -0.59 mV on mismatch seeds 1 to 4. At the threshold of seed 4 the StrongARM input differed from vref by 9.2 mV, so the comparator offset still dominated, most of it from the 1/0.13 um cross-coupled devices. Enlarging the StrongARM input pair to 4/0.5 um and the cross-coupled devices to 2/0.5 um brought seeds 2 and 4 to -0.22 and -0.34 mV. That left a sigma near 0.2 mV before the systematic part, too close to the 1.5 mV share at three sigma.

We kept the larger StrongARM and replaced the OTA by one whose two input branches are mirrored into a separate output branch with a cascoded NMOS side. Its output level no longer sits on the input pair, and the gain rose to 43 to 46 dB. The design is in the note "holdcmp: offset storage".

The first cut also showed that minimum transmission gates (0.5 um) with vref at 0.61 V leave 115 kOhm of switch resistance at slow_cold, which puts a pole near 2.3 MHz inside the unity-gain loop. vref was raised to 0.70 V (XMNR at L = 4 um) and the switches widened to 1 um, which gives 11 kOhm there.

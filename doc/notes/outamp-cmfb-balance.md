# Output common mode of the first outamp cut

The first outamp_loop run at tt showed the output common mode at 0.50 V against a 0.60 V vcm, and a differential open-loop gain of only 35 dB.

The folding sinks were drawn as four fingers of 17.5 um against a single 10 um finger in their master, and they ran at 85 uA instead of 70 uA. The CMFB can move the top sources by about 30 uA each from its 20 uA tail, and the extra sink current used all of it, so the CMFB pair sat fully switched. The sinks also ran only 30 mV above their saturation voltage, which lowered the output resistance.

The fix was to draw every mirror from 10 um fingers so ratios hold, to re-budget the branches (100 uA tail, 80 uA sinks, 30 uA in each output branch), and to set the sink drain voltage at 0.175 V with a resistor in the cascode bias leg. The CMFB pair now stays within 1 uA of an even split at every corner, and the output common mode is within 10 mV of vcm.

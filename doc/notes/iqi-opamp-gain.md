# Open-loop gain of the first op-amp cut

The first op-amp was a plain two-stage design, NMOS pair 24/2 um with PMOS loads and a PMOS output stage. It gave 51 dB unloaded and 41 dB with its feedback and filter load, against the 60 dB asked.

The lv devices have a low intrinsic gain that hardly improves with length. At 10 uA with 1 uA per square and 0.4 V on the drain, the output conductance is 8.1 uS at L = 0.5 um, 5.2 uS at 2 um and 3.3 uS at 8 um, so a single stage stays near 30 dB.

The first stage is now a telescopic cascode. The headroom at slow_cold is the limit: the tail sits at 0.19 V and the output-stage gate at 0.55 V, which leaves 0.36 V for the input pair and its cascode. The NMOS cascode gate is therefore set a diode drop above the tail rather than from the supply, so the input pair holds 0.16 to 0.26 V over the corners. The PMOS cascode gate comes from a low-voltage cascode leg whose bottom device runs in triode at ten times the current density of the loads. The open-loop gain is now 68.7 to 71.7 dB with the feedback resistor and filter estimate as load.

# Bias outputs for the interpolator op-amps

The first whole-channel run gave garbage at the interpolator outputs. The op-amps take their reference into an NMOS diode (`ib` of iqi_opamp), while the bias block had only NMOS mirror outputs that sink current. Two NMOS devices on one node carry no current, so the op-amps had no bias.

We added a PMOS mirror in the bias block. One NMOS output feeds a PMOS diode (`pref`), and two PMOS copies source 10 uA into `ib_iqi_i` and `ib_iqi_q`. The other blocks still take a sunk 10 uA through their own PMOS diode. The bias bench gives 10.7 uA at tt, 10.0 uA at slow_cold and 11.3 uA at fast_hot from each sourced output.

The reference node and `pref` now carry 1 pF of cmim each, so switching blocks cannot couple onto the long bias lines.

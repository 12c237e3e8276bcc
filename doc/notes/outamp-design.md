# Output amplifier

The amplifier is a folded cascode with a PMOS input pair, because the ppf followers deliver their signal at 0.22 to 0.45 V. Each side is an inverting stage with a 36.5 kOhm input resistor and a 198 kOhm feedback resistor, and the output common mode is held at vcm by a separate CMFB amplifier that drives the top current sources.

The feedback resistor was first sized to 180 kOhm, so that the gain from the follower's open-circuit voltage is 12 dB at 1 MHz. The follower output resistance (about 4 kOhm) and the finite loop gain (25 dB at DC) would otherwise cost about 0.9 dB. The first whole-channel calibration runs then gave 10.7 to 11.2 dB from the mixer source at 1 MHz, because the 2 kOhm source loses about 1.3 dB into the interpolator's input network. The feedback resistor is now 198 kOhm (+0.85 dB), which centres the channel on 12 dB.

| Branch | Current at tt | Devices |
|---|---|---|
| Reference diode on ib | 10 uA | PMOS 10/1 |
| Sink, NMOS cascode and PMOS cascode bias legs | 3 x 10 uA | rppd sets 0.175 V on the sinks and 0.14 V on the top sources |
| Input pair tail | 100 uA | PMOS 100/1, pair 96/0.5 each in its own well |
| Output branches | 2 x 28 uA | top PMOS 60/0.5, cascodes 60/0.5 and 30/0.5, sinks 80/1 |
| CMFB | 20 uA | NMOS pair 10/1 with diode loads, 1:3 to the top sources |

The CMFB senses the outputs through two 1 MOhm rppd resistors bypassed by 75 fF. A 75 fF capacitor across each feedback resistor cancels the pole of the input-pair capacitance at the summing node.

## Ports and levels

| Port | Use |
|---|---|
| ip, in | From the ppf I' followers (ifp, ifn) |
| op, on | Outputs, CM at vcm, op - on = +4.6 (ip - in) from the pins |
| vcm | vdd/2 reference, drives gates only |
| ib | 10 uA sunk by the bias block from a PMOS diode (0.52 V at slow_cold) |

The summing nodes sit at 0.27 V (slow_cold) to 0.49 V (fast_hot). A DC current of about 1.4 uA flows from each output through the resistors into its follower. Supply current is 219 uA at tt, 205 uA at slow_cold and 233 uA at fast_hot.

## Headroom at slow_cold

At vdd = 1.08 V the output swings from 0.34 to 0.74 V for 400 mV peak differential. The folding node sits at 0.197 V and the NMOS cascode needs 0.101 V, so 41 mV remains at the lowest output. On the upper side the PMOS cascode keeps 60 mV and the top source 61 mV. In chain_tran at slow_cold the transient and .ac gains agree within 0.02 dB at 0.43 V peak output, and a scratch sweep of the drive level showed 0.04 dB of compression at 0.65 V peak.

## Loop gain

The loop is probed without opening it at DC, by Tian's voltage and current injection in differential and common mode. The outamp ports offer no series break, so the cell is written as two subcircuits, outamp_core (transistors) and outamp_network (resistors and capacitors), and outamp joins them. The loop bench includes circuits/outamp.spice and joins the same two halves through the probe sources, with the ppf followers as the source and the ADC input model and logdet as the load.

| Figure (outamp_loop) | tt | slow_cold | fast_hot |
|---|---|---|---|
| pm_deg | 86.3 | 88.6 | 83.8 |
| cm_pm_deg | 70.8 | 72.8 | 68.9 |
| loop_ugf_mhz | 11.7 | 12.0 | 11.4 |
| cm_loop_ugf_mhz | 8.1 | 7.9 | 8.0 |
| gbw_mhz (loaded, open loop at 5 MHz) | 85.8 | 89.9 | 80.2 |
| loop_gain_dc_db | 25.4 | 26.5 | 24.0 |
| out_cm_v | 0.604 | 0.539 | 0.669 |

## Chain

From benches/chain_tran.sp, ppf then outamp with the ADC input model and logdet on each output, 160 mV peak differential per path.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| chain_gain_0p5_db (transient) | 8.59 | 8.66 | 8.45 |
| chain_gain_1_db | 8.20 | 8.45 | 7.89 |
| chain_gain_2_db | 8.38 | 8.74 | 7.91 |
| chain_ac_gain_0p5_db | 8.59 | 8.67 | 8.46 |
| chain_ac_gain_1_db | 8.21 | 8.46 | 7.90 |
| chain_ac_gain_2_db | 8.39 | 8.75 | 7.92 |
| out_peak_1_v (differential) | 0.411 | 0.423 | 0.397 |

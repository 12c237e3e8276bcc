# holdcmp: offset storage

## Design

A preamplifier sits between the hold and the StrongARM. While the hold tracks, the preamplifier is closed in unity gain: its output o drives its inverting input x through RFB (1 kOhm) and a transmission gate, and its other input xr is reset to vref through RFR and an equal gate. CS therefore charges to det less the preamplifier's offset. When the gates open at the rising edge, the preamplifier runs open loop, and at the falling edge the StrongARM compares o with vref. A det step of 1 mV moves o by 82 to 90 mV at that instant, so a StrongARM offset of 9 mV, the largest traced on the earlier and smaller comparator, refers to about 0.1 mV at det. The preamplifier's offset is removed, less the part left by its finite loop gain.

The preamplifier is an NMOS pair whose two drain currents are mirrored into one output branch. The xr side reaches o through a PMOS mirror, and the x side through a PMOS and an NMOS mirror, the NMOS side cascoded with its gate on vref. In unity gain o sits at vref, so the output branch has 0.36 V or more across its PMOS and 0.29 V or more across its NMOS current source, clear of the input pair's tail. The x-side mirrors are inside the loop, so they are short and small. CO (1 pF) sets the loop bandwidth and matches CREF, so the StrongARM's evaluation kick is common mode at its inputs.

| Device | W/L (um) | Role |
| --- | --- | --- |
| XMNB, XMAT | 1/2, 2/2 | 2.5 uA bias diode, 5.5 uA tail |
| XMA1, XMA2 | 4/2 | input pair (xr, x), gm/ID about 16 |
| XMA3, XMA5 | 4/2 PMOS | xr-side mirror to o, L 2u for output resistance |
| XMA4, XMA6 | 2/1 PMOS | x-side mirror, inside the loop |
| XMA7, XMA8 | 1/1 | NMOS mirror to o |
| XMA9 | 2/0.5 | cascode, gate on vref |
| XMSN1/XMSP1, XMSN2/XMSP2 | 1/0.13 | hold gates, NMOS and PMOS |
| XMNR | 1/4 | vref diode, 0.70 V at every corner |
| XMC1, XMC2 | 4/0.5 | StrongARM input pair |
| XMC3 to XMC6 | 2/0.5 | StrongARM cross-coupled devices |

The StrongARM is larger than before (2/0.26 input, 1/0.13 cross-coupled), because its kick now lands on o and vref rather than on the held node. Its clock is NAND(clk, not trk), so it resets only after the hold has opened.

## Operating figures

From scratch runs of the schematic, nominal, at tt, slow_cold and fast_hot:

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| vref (V) | 0.701 | 0.713 | 0.701 |
| switch resistance at x (kOhm) | 7.2 | 11.2 | 2.6 |
| det to o at the falling edge (mV/mV) | 89 | 82 | 90 |
| pedestal on x, xr and their difference (mV) | -0.149, -0.165, 0.017 | -0.132, -0.150, 0.018 | -0.123, -0.132, 0.008 |

The pedestal was read 10 ns before and 200 ns after the rising edge with det held constant, so it stays well under the 1 mV allowed before the x/xr cancellation. After a 400 mV det step, the stored level at the next rising edge matched its final value to within the 0.1 uV print resolution at tt, so the 3.9 us of tracking are ample.

Static current is 10 uA in the ib diode, 10 uA for vref, 2.5 uA for the bias diode and 11 uA in the preamplifier. The average supply current of holdcmp in `holdcmp_tb` is 33 to 35 uA over the 20 seeds at each corner, below the 80 uA allotted in the plan. In the channel, `signoff sim signoff/rowiqtrim.toml idd --corner tt` gives 1.006 mA against the 1.4 mA limit, and the `startup` bench at tt settles in 21.3 us.

## Loop gain

`benches/holdcmp_loop.sp` probes the unity-gain loop in place while tracking (clk low, det at 0.5 V through 2 kOhm). It uses Middlebrook's double injection across RFB, as the interpolator loop bench does across its probe resistors. The single-ended form of the calculation agreed with a directly opened loop on a scratch RC circuit to better than 1e-11 dB and 1e-11 deg.

| Figure (holdcmp_loop) | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| pm_deg | 80.9 | 78.6 | 83.2 |
| ugf_mhz | 4.22 | 4.23 | 4.13 |
| t0_db | 45.6 | 43.4 | 46.3 |

The row `holdcmp_phase_margin` asks for 60 deg at every corner. The loop must settle without ringing within 3.9 us after the preamplifier has been driven to a rail in the previous compare, and the switch pole, which costs most of the margin, moves with the switch resistance (highest at slow_cold).

## Decision error over mismatch

`holdcmp_tb` first runs the step sequence of "holdcmp: hold and compare", counting wrong decisions for steps of 3 mV and more and rising edges at which fell is not settled. It then searches, at det levels of 0.15, 0.5 and 0.9 V, for the det step at which the decision changes. Each trial starts from tracking, holds at the first rising edge, steps det through the 2 kOhm source and reads fell 100 ns and 300 ns after the falling edge. Nine halvings of -4 to +4 mV leave 15.6 uV. The figure `decision_error_mv` is the threshold of the largest magnitude, with its sign, and the row `holdcmp_decision_error` holds mean minus and plus three sigma within -1.5 and +1.5 mV, the share of offset, pedestal and droop in the decision budget.

Schematic runs of `signoff sim signoff/rowiqtrim.toml holdcmp_tb --corner CORNER --samples 20` (seeds 1 to 20):

| Figure over 20 seeds | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| decision_error_mv, mean | 0.005 | 0.035 | -0.018 |
| decision_error_mv, sigma | 0.073 | 0.075 | 0.078 |
| mean - 3 sigma, mean + 3 sigma | -0.214, 0.224 | -0.190, 0.261 | -0.251, 0.215 |
| decision_error_mv, least and greatest seed | -0.133, 0.195 | -0.102, 0.211 | -0.164, 0.195 |
| wrong_decisions, every seed | 0 | 0 | 0 |
| wrong_small_decisions (1 mV steps), every seed | 0 | 0 | 0 |
| fell_unstable, every seed | 0 | 0 | 0 |

The thresholds at the three det levels agree within the search resolution on every seed, because the hold stores each level afresh. Noise is not in these figures, since the transient has no device noise.

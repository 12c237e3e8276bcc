# holdcmp: offset storage

## Design

A preamplifier sits between the hold and the StrongARM. While the hold tracks, the preamplifier is closed in unity gain: its output o drives its inverting input x through RFB (1 kOhm) and a transmission gate, and its other input xr is reset to vref through RFR and an equal gate. CS therefore charges to det less the preamplifier's offset. When the gates open at the rising edge, the preamplifier stays closed through CF, and at the falling edge the StrongARM compares o with vref. A det step of 1 mV moves o by 29 to 31 mV at that instant. The preamplifier's own offset is not amplified, but it still stands once at o, beside the StrongARM's, and both reach the decision divided by that gain.

The preamplifier is an NMOS pair whose two drain currents are mirrored into one output branch. The xr side reaches o through a PMOS mirror, and the x side through a PMOS and an NMOS mirror, the NMOS side cascoded with its gate on vref. In unity gain o sits at vref, so the output branch has 0.36 V or more across its PMOS and 0.29 V or more across its NMOS current source, clear of the input pair's tail. The x-side mirrors are inside the loop, so they are short. CO and COT (0.5 pF each) set the unity-gain bandwidth while tracking. In the hold COT is switched off, and CO matches CREF, so the StrongARM's evaluation kick is common mode at its inputs.

| Device | W/L (um) | Role |
| --- | --- | --- |
| XMNB, XMAT | 1/2, 4/2 | 2.5 uA bias diode, 11 uA tail |
| XMA1, XMA2 | 8/2 | input pair (xr, x), gm/ID about 16 |
| XMA3, XMA5 | 8/2 PMOS | xr-side mirror to o, L 2u for output resistance |
| XMA4, XMA6 | 4/1 PMOS | x-side mirror, inside the loop |
| XMA7, XMA8 | 2/1 | NMOS mirror to o |
| XMA9 | 4/0.5 | cascode, gate on vref |
| XMSN1/XMSP1, XMSN2/XMSP2, XMSN5/XMSP5 | 1/0.13 | hold gates and the COT gate, NMOS and PMOS |
| XMNR | 1/4 | vref diode, 0.70 V at every corner |
| XMC1, XMC2 | 8/1 | StrongARM input pair |
| XMC3 to XMC6 | 4/1 | StrongARM cross-coupled devices |

The StrongARM's kick lands on o and vref rather than on the held node, so its devices are sized for matching. Its clock is NAND(clk, not trk), so it resets only after the hold has opened.

## Operating figures

From scratch runs of the schematic, nominal, at tt, slow_cold and fast_hot (operating point while tracking, and a 1 mV det step read at the falling edge):

| Figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| vref (V) | 0.701 | 0.713 | 0.701 |
| o less vref while tracking, the preamplifier's own offset (mV) | -0.24 | 3.69 | -5.42 |
| det to o at the falling edge (mV/mV) | 30.8 | 29.2 | 31.2 |

The preamplifier's offset at o comes mostly from its mirrors, whose output devices see other drain voltages than their diodes (0.11 to 0.56 V apart at fast_hot), and it reaches det divided by the gain, -0.17 to +0.13 mV. After a 400 mV det step the stored level settles long before the next rising edge, because tracking resumes a few ns after the decision.

Static current is 10 uA in the ib diode, 10 uA for vref, 2.5 uA for the bias diode and about 23 uA in the preamplifier. The average supply current of holdcmp in `holdcmp_tb` is 45.5 to 50.0 uA over the 20 seeds at each corner, below the 80 uA allotted in the plan.

## Loop gain

`benches/holdcmp_loop.sp` probes the preamplifier's loop in place, first while tracking (clk low, unity gain through RFB) and then in the hold (clk high, closed through CF), with det at 0.5 V through 2 kOhm. It uses Middlebrook's double injection across RFB, as the interpolator loop bench does across its probe resistors; both loops pass through RFB. The single-ended form of the calculation agreed with a directly opened loop on a scratch RC circuit to better than 1e-11 dB and 1e-11 deg. In the hold, x, xr and the COT plate have no DC path, so 1 GH in place of each switch sets the tracking operating point and is open at the frequencies measured.

| Figure (holdcmp_loop) | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| pm_deg, tracking | 74.2 | 72.0 | 76.9 |
| ugf_mhz, tracking | 8.16 | 8.35 | 7.78 |
| t0_db, tracking | 45.3 | 42.9 | 46.0 |
| hold_pm_deg | 105.4 | 110.4 | 103.8 |
| hold_ugf_mhz | 0.513 | 0.520 | 0.486 |
| hold_t0_db | 11.6 | 9.3 | 12.4 |

The rows `holdcmp_phase_margin` and `holdcmp_hold_phase_margin` ask for 60 deg at every corner. While tracking, the loop must settle without ringing within 3.9 us after the preamplifier has been driven to a rail in the compare, and the switch pole, which costs most of the margin, moves with the switch resistance (highest at slow_cold). In the hold the feedback factor is CF over the 0.6 pF at x, so the loop crosses near 0.5 MHz, which gives o its 0.31 to 0.33 us time constant, and its 9 to 12 dB of loop gain leave the gain from det to o at 29 to 31 against CS/CF = 40.

## Decision error over mismatch

`holdcmp_tb` first runs the step sequence of "holdcmp: hold and compare", counting wrong decisions for steps of 3 mV and more and rising edges at which fell is not settled. It then searches, at det levels of 0.15, 0.5 and 0.9 V, for the det step at which the decision changes. Each trial starts from tracking, holds at the first rising edge, steps det through the 2 kOhm source and reads fell 100 ns and 300 ns after the falling edge. Nine halvings of -4 to +4 mV leave 15.6 uV. The figure `decision_error_mv` is the threshold of the largest magnitude, with its sign, and the row `holdcmp_decision_error` holds mean minus and plus three sigma within -1.5 and +1.5 mV, the share of offset, pedestal and droop in the decision budget.

Schematic runs of `signoff sim signoff/rowiqtrim.toml holdcmp_tb --corner CORNER --samples 20` (seeds 1 to 20):

| Figure over 20 seeds | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| decision_error_mv, mean | -0.041 | 0.098 | -0.227 |
| decision_error_mv, sigma | 0.173 | 0.175 | 0.184 |
| mean - 3 sigma, mean + 3 sigma | -0.560, 0.477 | -0.426, 0.623 | -0.779, 0.324 |
| decision_error_mv, least and greatest seed | -0.367, 0.258 | -0.227, 0.398 | -0.570, 0.086 |
| wrong_decisions, every seed | 0 | 0 | 0 |
| wrong_small_decisions (1 mV steps), every seed | 0 | 0 | 0 |
| code_step_wrong, every seed | 0 | 0 | 0 |
| fell_unstable, every seed | 0 | 0 | 0 |

The thresholds at the three det levels agree within the search resolution on every seed, because the hold stores each level afresh. The sigma is about 5 mV at o, from the StrongARM and from the preamplifier's own offset, which stands at o beside it, divided by the gain of 29 to 31. The means follow the preamplifier's offset over the corners (above). Noise is not in these figures, since the transient has no device noise.

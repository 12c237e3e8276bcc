# holdcmp: hold and compare

## Design

holdcmp samples det at the rising clk edge and compares the live det with the held value at the falling edge. The result is kept as `fell` until the next decision.

The hold is a series capacitor. CS (0.5 pF) connects det (through RISO and CDET) to node x, the inverting input of a preamplifier. While tracking, the preamplifier is closed in unity gain: its output o drives x through RFB and a transmission gate, and its other input xr is reset to vref through a matched path. CS then stores det less the preamplifier's own offset, and the same gate shorts the feedback capacitor CF (12.6 fF) between x and the output side of RFB. At the rising edge both gates open together. The preamplifier stays closed through CF, x stays a virtual ground, and o moves from its tracking level by (CS/CF)(det - held det), 29 to 31 times the step with the loop's own gain. o follows det's present value with a time constant of 0.31 to 0.33 us, so at the falling edge it stands for det's settled step and not for det's path through the high half. The StrongARM compares o with vref at the falling edge, so its offset is divided by the gain from det to o. The preamplifier, its sizes and its mismatch figures are described in "holdcmp: offset storage", and the reason for the feedback capacitor in "holdcmp: the compare follows det's path, not its settled step".

vref is set near 0.70 V at every corner by a diode-connected NMOS fed with 10 uA from ib. It is the common level of x, xr and o, and the StrongARM's reference input. We chose a series-capacitor hold over a buffered hold of det itself because det spans about 0.14 to 0.95 V, which no single-type follower or StrongARM input pair covers at 1.08 V.

- **Timing.** trk = NOR(clk, und) falls a few gates after the rising edge and rises a few gates after the StrongARM has decided, und = NOR(rst, set) being high while both comparator outputs are high (doc/notes/holdcmp-self-timed-track.md). The StrongARM clock is NAND(clk, not trk), so the comparator resets only after the hold has opened and evaluates at the falling edge. Its reset and evaluation kicks land on o and vref, while x and xr are floating and shielded by the preamplifier.
- **Symmetry.** RISO (10 kOhm) and CDET (4 pF) make det look like ground to the switch charge. xr carries CD equal to CS and CFR equal to CF, and RFR equals RFB, so the switch charge lands equally on x and xr. In the hold CO on o matches CREF on vref (0.5 pF each), so the evaluation kick is common mode at the StrongARM. Another 0.5 pF (COT) joins o through a transmission gate while tracking, for the margin of the unity-gain loop.
- **Latch.** Equal inverters buffer the StrongARM outputs into a NOR latch. fell changes only a few ns after the falling edge and holds through the next rising edge, where the logic reads it.

| clk | trk (hold switches) | StrongARM | fell |
| --- | --- | --- | --- |
| rising edge | opens, det is held | resets once trk has fallen | unchanged |
| high, 4 us | open, preamplifier closed through CF | reset | previous decision |
| falling edge | open | evaluates o against vref | updated within a few ns |
| a few gates after the decision | closes, preamplifier in unity gain | holds decision | held |

## Ports

| port | direction | description |
| --- | --- | --- |
| det | in | detector output, loaded by 10 kOhm into 4 pF |
| clk | in | 125 kHz step clock, CMOS levels |
| fell | out | high when det at the falling edge is below det at the preceding rising edge |
| ib | in | bias, 10 uA sunk by the bias block from a PMOS diode |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Nominal schematic runs of `benches/holdcmp_tb.sp` (`signoff sim signoff/rowiqtrim.toml holdcmp_tb --samples 0` at each corner). The bench steps det by +1, -1, +3, -3, +10 and -10 mV around 0.15, 0.5 and 0.9 V through a 2 kOhm source and checks each decision for sign and for a settled fell. Four more steps at 0.9 V follow the path of a code step in the channel: det moves 15 mV (or 40 mV) one way, falls back with a 0.5 us time constant and stands 3 mV the other way at the falling edge, where the decision must take the sign of those 3 mV. The bench then searches, at each of the three levels, for the det step at which the decision changes. The figures over 20 mismatch seeds are in "holdcmp: offset storage".

| figure | target | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| decision_error_mv | mean and 3 sigma of 20 seeds within 1.5 | -0.039 | 0.102 | -0.227 |
| wrong_decisions, 3 mV and above | 0 | 0 | 0 | 0 |
| wrong_small_decisions, 1 mV | | 0 | 0 | 0 |
| code_step_wrong, the four code-step paths | 0 | 0 | 0 | 0 |
| fell_unstable at rising edges | 0 | 0 | 0 | 0 |
| track_delay_ns, 20 seeds, since tracking follows the decision | a few gates | 2.5 | 3.6 to 3.7 | 2.0 to 2.1 |
| idd_ua | 80 allotted | 47.2 | 47.9 | 46.9 |

## Using the block

- fell is valid from a few ns after the falling clk edge until the next falling edge. It is stable at the rising edge.
- When tracking resumes, x is pulled toward o while CF empties and COT rejoins o, and CS passes the kick to det. At tt det moves by 10 to 20 % of the last det change (4 mV after a 40 mV rise, which clips o) and is back within 0.1 mV 80 to 180 ns after the falling edge, long before the next rising edge.
- At slow_cold o keeps within 15 % of its small-signal gain for det rises up to 13 mV and falls up to 5 mV (o from 0.32 to 0.85 V, nominal). Beyond that the gain falls off and o moves on toward the rail of the step's sign. x floats in the hold, so its charge is kept and o returns to its linear range as soon as det does.
- The bench decides steps of up to 0.4 V correctly. A larger rise within one step drives x toward the supply, first at slow_cold, where x starts 0.37 V below vdd.

# holdcmp: hold and compare

## Design

holdcmp samples det at the rising clk edge and compares the live det with the held value at the falling edge. The result is kept as `fell` until the next decision.

The hold is a series capacitor. CS (0.5 pF) connects det (through RISO and CDET) to node x, the inverting input of a preamplifier. While tracking, the preamplifier is closed in unity gain: its output o drives x through RFB and a transmission gate, and its other input xr is reset to vref through a matched path. CS then stores det less the preamplifier's own offset. At the rising edge both gates open together, x moves from the stored level by (det - held det), and o moves by the preamplifier's open-loop gain. The StrongARM compares o with vref at the falling edge, so its offset is divided by the gain from det to o. The preamplifier, its sizes and its mismatch figures are described in "holdcmp: offset storage".

vref is set near 0.70 V at every corner by a diode-connected NMOS fed with 10 uA from ib. It is the common level of x, xr and o, and the StrongARM's reference input. We chose a series-capacitor hold over a buffered hold of det itself because det spans about 0.14 to 0.95 V, which no single-type follower or StrongARM input pair covers at 1.08 V.

- **Timing.** trk = NOR(clk, und) falls a few gates after the rising edge and rises a few gates after the StrongARM has decided, und = NOR(rst, set) being high while both comparator outputs are high (doc/notes/holdcmp-self-timed-track.md). The StrongARM clock is NAND(clk, not trk), so the comparator resets only after the hold has opened and evaluates at the falling edge. Its reset and evaluation kicks land on o and vref, while x and xr are floating and shielded by the preamplifier.
- **Symmetry.** RISO (10 kOhm) and CDET (4 pF) make det look like ground to the switch charge. CD (0.444 pF) equals CS in series with CDET and RFR equals RFB, so the switch charge lands equally on x and xr. CO on o matches CREF on vref (1 pF each), so the evaluation kick is common mode at the StrongARM.
- **Latch.** Equal inverters buffer the StrongARM outputs into a NOR latch. fell changes only a few ns after the falling edge and holds through the next rising edge, where the logic reads it.

| clk | trk (hold switches) | StrongARM | fell |
| --- | --- | --- | --- |
| rising edge | opens, det is held | resets once trk has fallen | unchanged |
| high, 4 us | open, preamplifier open loop | reset | previous decision |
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

Nominal schematic runs of `benches/holdcmp_tb.sp` (`signoff sim signoff/rowiqtrim.toml holdcmp_tb --samples 0` at each corner). The bench steps det by +1, -1, +3, -3, +10 and -10 mV around 0.15, 0.5 and 0.9 V through a 2 kOhm source and checks each decision for sign and for a settled fell. It then searches, at each of the three levels, for the det step at which the decision changes. The figures over 20 mismatch seeds are in "holdcmp: offset storage".

| figure | target | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| decision_error_mv | mean and 3 sigma of 20 seeds within 1.5 | 0.023 | 0.055 | 0.008 |
| wrong_decisions, 3 mV and above | 0 | 0 | 0 | 0 |
| wrong_small_decisions, 1 mV | | 0 | 0 | 0 |
| fell_unstable at rising edges | 0 | 0 | 0 | 0 |
| track_delay_ns, 20 seeds, since tracking follows the decision | a few gates | 2.1 | 2.74 to 2.81 | 1.73 to 1.80 |
| idd_ua | 80 allotted | 34.0 | 33.7 | 34.3 |

## Using the block

- fell is valid from a few ns after the falling clk edge until the next falling edge. It is stable at the rising edge.
- When tracking resumes, the charge on CS is returned to CDET. This disturbs det by about 11 % of the last det change for a few tens of ns, and it is settled long before the next rising edge.
- The bench decides steps of up to 0.4 V correctly. A larger rise within one step drives x toward the supply, first at slow_cold, where x starts 0.37 V below vdd.

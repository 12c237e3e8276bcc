# holdcmp: hold and compare

## Design

holdcmp samples det at the rising clk edge and compares the live det with the held value at the falling edge. The result is kept as `fell` until the next decision.

The hold is a series capacitor. CS (0.5 pF) connects det (through RISO and CDET) to node x. While tracking, x and the dummy node xr are both reset to vref through transmission gates. At the rising edge both gates open together, so x = vref + (det - held det) and xr = vref. The StrongARM therefore compares x with xr at a fixed input level near vref (0.58 V at tt, set by a diode-connected NMOS fed with 10 uA from ib). That is the buffer of the hold: it keeps the comparator input common mode where the NMOS pair works, whatever the det level.

We chose this over a buffered hold of det itself because det spans about 0.14 to 0.95 V. At 1.08 V no single-type follower or StrongARM input pair covers that range, and a second buffer would add its own offset to the held path only.

- **Timing.** The StrongARM clock is clk inverted, so it resets while clk is high and evaluates on the falling edge. trk = NOR(clk, clk delayed) falls three gates after the rising edge and rises when the RC-delayed clock (110 kOhm, 1 pF, L = 1u first inverter) has fallen, 85 to 120 ns after the falling edge. The comparator reset therefore starts before the hold opens.
- **Symmetry.** RISO (10 kOhm) and CDET (4 pF) make the det side look like ground to the comparator kick. CD (0.444 pF) equals CS in series with CDET, so the kick and the switch charge land equally on x and xr.
- **Latch.** Equal inverters buffer the StrongARM outputs into a NOR latch. fell changes only a few ns after the falling edge and holds through the next rising edge, where the logic reads it.

| clk | trk (hold switches) | StrongARM | fell |
| --- | --- | --- | --- |
| rising edge | opens, det is held | resets | unchanged |
| high, 4 us | open | reset | previous decision |
| falling edge | open | evaluates x against xr | updated within a few ns |
| 100 ns after falling edge | closes, tracks det | holds decision | held |

## Ports

| port | direction | description |
| --- | --- | --- |
| det | in | detector output, loaded by 10 kOhm into 4 pF |
| clk | in | 125 kHz step clock, CMOS levels |
| fell | out | high when det at the falling edge is below det at the preceding rising edge |
| ib | in | bias, 10 uA sunk by the bias block from a PMOS diode |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Schematic runs of `benches/holdcmp_tb.sp`. det steps by +1, -1, +3, -3, +10 and -10 mV around 0.15, 0.5 and 0.9 V through a 2 kOhm source. The error is the comparator input just before the falling edge, referred to det through the measured hold gain, less the applied step. It covers pedestal, droop and charge sharing. Every decision, including those at 1 mV, is also checked for sign.

| figure | target | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| error_mv | about 3 or less | 0.70 | 0.56 | 0.82 |
| wrong_decisions, 3 mV and above | 0 | 0 | 0 | 0 |
| wrong_small_decisions, 1 mV | | 0 | 0 | 0 |
| fell_unstable at rising edges | 0 | 0 | 0 | 0 |
| track_delay_ns | about 100 | 102 | 119 | 85 |
| hold_gain | | 0.986 | 0.987 | 0.985 |
| idd_ua | 80 at tt | 35 | 28 | 50 |

## Using the block

- fell is valid from a few ns after the falling clk edge until the next falling edge. It is stable at the rising edge.
- When tracking resumes, the charge on CS is returned to CDET. This disturbs det by about 11 % of the last det change for a few tens of ns, and it is settled long before the next rising edge.
- A det change larger than about 0.5 V within one step drives x outside the supply. The decision is still correct for such a change, but it is not bounded in error.

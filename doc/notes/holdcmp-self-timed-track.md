# holdcmp: tracking resumes on the decision

## Failure

At ngspice's default charge tolerance the latched StrongARM of holdcmp jumped to its other state in the calibration transient (doc/notes/holdcmp-strongarm-reset.md). We cut the transient deck of the slow_cold search at -0.5 dB and -3 deg at 70 us and reran it with the timing nodes written out. The jump is deterministic there. At the fifth compare (68 us) the StrongARM decided "fell" within 2 ns. 114 ns after the falling edge the RC node of the track delay (rc) reached 0.47 V and the output of its first inverter (rcb) began to rise. After 90 ns of 20 ns steps the simulator took one step of 7.6 ns and one of 2.1 ns, and in the second o1 went from 1.08 to 0.09 V and o2 from 0 to 0.91 V. fell followed, and the logic read "rose". trk rose 3.5 ns later.

The old holdcmp held the StrongARM latched through the whole low half, and its only slow edge (rc, about 75 ns) crossed the inverter threshold inside that half and again inside the high half. At 1e-16 the truncation-error test on the few fF of every timing node keeps the steps short there, and no jump was seen in any CI run.

## Attempts

| Attempt | Result at the default tolerance |
|---|---|
| 25 fF on o1 and o2 (cparasitic), so that a latched output holds more than the 1e-14 C charge tolerance over half its swing | the case above no longer jumped, but at slow_cold +0.5 dB, +3 deg one read and at -0.5 dB, +3 deg two reads were reversed, each 114 ns after a falling edge at the start of the same slow edge (268.117 us: a 3.1 ns step after a 7.6 ns one). The truncation-error test scales with the node's own charge and current, so it accepts a volt within 3 ns on a node that can move that fast. Withdrawn |
| `itl4=5` and `itl4=30` | the same jump at the same time point. ngspice raises the transient iteration limit to 100 in any case |
| tracking resumes on the decision (below) | adopted |

## Design

trk no longer waits for an RC delay. It rises once the StrongARM has decided:

- und = NOR(rst, set) is high while both StrongARM outputs are high, that is while the comparator is reset or still undecided. rst and set are the outputs of the equal inverters on o1 and o2, which also set the NOR output latch.
- trk = NOR(ck, und), through the same two inverters to trk and trkb as before, so trk falls a few gates after the rising edge and rises a few gates after the decision.
- The StrongARM clock stays NAND(ck, trkb). The comparator evaluates from the falling edge, holds its decision through the low half, and resets once trk has fallen at the rising edge.

RDL (211.5 um of rppd), CDL (1 pF cap_cmim) and the two inverters of the delay are gone, and a NOR gate is added. No node of the timing moves slowly, so no gate sits in its high-gain region while the comparator holds a decision. The preamplifier returns to unity gain about 2 ns after the compare instead of 100 ns, so it no longer slews toward a rail in open loop, and the kick of the track switches lands 4 us before the next hold.

rst and set each drive one more gate, the same on both, and o1 and o2 still see only their own inverter. On a tie the StrongARM can dwell with both outputs between the rails. Below the inverters' threshold rst and set are both high, und is low, and tracking starts before the comparator has decided, so the preamplifier's return settles the tie. Above it tracking waits for the decision, and a comparator that never decided would leave that step untracked. The threshold search of holdcmp_tb, whose last trials lie within 16 uV of the threshold, found no unsettled trial at any corner.

## Results

`signoff sim signoff/rowiqtrim.toml holdcmp_tb` with 20 mismatch seeds and `holdcmp_loop` at the three corners, schematic, on a machine loaded with calibration runs:

| Figure | Row | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| decision_error_mv, mean and 3 sigma of 20 seeds | within 1.5 | -0.25 to +0.35 | -0.23 to +0.39 | -0.30 to +0.35 |
| wrong_decisions, 20 seeds | at most 0 | 0 | 0 | 0 |
| fell_unstable, 20 seeds | at most 0 | 0 | 0 | 0 |
| unsettled threshold trials, 20 seeds | | 0 | 0 | 0 |
| track_delay_ns, 20 seeds | | 2.1 | 2.74 to 2.81 | 1.73 to 1.80 |
| idd_ua, 20 seeds | | 32.9 to 34.6 | 32.6 to 34.5 | 33.3 to 34.8 |
| holdcmp_loop pm_deg, nominal | at least 60 | 80.9 | 78.6 | 83.2 |

The decision error spans -0.30 to +0.39 mV over the three corners, against -0.25 to +0.26 mV before. Removing the delay's rppd and cap_cmim shifts the kit's mismatch draws of every device after it, so these are other seeds of the comparator and not the same chips. The track delay was 85 to 120 ns.

In the operating point of holdcmp_loop (clk held low) the StrongARM settles to a decided state and trk is high at every corner, so the loop is measured in unity gain as before.

## The transient at the default tolerance

Searched step by step against the same search at chgtol=1e-16 (doc/notes/cal-runtime.md), the StrongARM no longer changed state between decision and read. But some searches stopped on 'timestep too small', with the cause unrecorded, about 1 ns into a rising clock edge with clk between 0.45 and 0.6 V and every node of holdcmp at a rail:

| Search | Solver | Stopped at |
|---|---|---|
| tt, -0.5 dB, +3 deg | KLU | 264.001 us |
| fast_hot, -0.5 dB, +3 deg | KLU | 48.0006 us |
| fast_hot, +0.5 dB, +3 deg | default | 80.0007 us |
| fast_hot, -0.5 dB, +3 deg | default | 192.001 us |

The fast_hot deck at +0.5 dB, +3 deg, cut at 80.002 us, stops at the same point with glibc's allocation fill at 90 instead of 165, and goes on at chgtol=1e-16. The fast_hot deck at -0.5 dB, +3 deg, cut at 52 us, went on with the default solver and with the holdcmp before this change. We did not find what ngspice meets at that edge, and both solvers meet it. The bench runs the search at the default tolerance with the default solver, which KLU beat by only 0.07 of the 1e-16 time (doc/notes/cal-runtime.md) and which stopped less often in these runs, and a search that stops on 'timestep too small' runs again at chgtol=1e-16 with KLU, the setting of every earlier CI run. The bench prints `tran_tries`.

In the clean-clone CI run of aef2c44 three of the seventeen calibration benches (fast_hot at +0.5 and -0.5 dB with +3 deg, and seed 3 at tt) and the model bench's own search at fast_hot ran twice. Every calibration ended at the codes of the earlier CI runs for the nominal cases, and no read differed from its decision.
